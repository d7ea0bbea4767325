rtl/generated/gorva_regs_pkg.sv
rtl/gorva_pkg.sv
rtl/gorva_sync.sv
rtl/gorva_reset_sync.sv
rtl/generated/gorva_regs.sv
rtl/gorva_tx_lane.sv
rtl/gorva_rx_lane.sv
rtl/gorva_train.sv
rtl/gorva_logic.sv

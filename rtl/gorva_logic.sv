// Gorva training logic top

module gorva_logic
  import gorva_pkg::*;
#(parameter int LANES = 16) (
  input  logic                       ck_2g,
  input  logic                       rst_n,
  output logic                       word_clk,

  // register port, APB3 on word_clk
  input  logic                       s_apb_psel,
  input  logic                       s_apb_penable,
  input  logic                       s_apb_pwrite,
  input  logic [11:0]                s_apb_paddr,
  input  logic [31:0]                s_apb_pwdata,
  output logic [31:0]                s_apb_prdata,
  output logic                       s_apb_pready,
  output logic                       s_apb_pslverr,

  // transmit, per lane
  output logic [LANES-1:0][3:0]      msb_nibble,
  output logic [LANES-1:0][3:0]      msb_post_nibble,
  output logic [LANES-1:0][3:0]      lsb_nibble,
  output logic [LANES-1:0][3:0]      lsb_post_nibble,
  output logic [LANES-1:0][3:0]      post_tap,
  output logic [LANES-1:0][7:0]      level_trim,

  // receive, per lane
  input  logic [LANES-1:0]           rck0,
  input  logic [LANES-1:0][11:0]     rx_bits,
  output logic [LANES-1:0][2:0][8:0] threshold,
  output logic [LANES-1:0][5:0][5:0] slicer_trim,
  output logic [LANES-1:0][5:0][3:0] slicer_trim_b,
  output logic [LANES-1:0][5:0][2:0] slicer_unit,
  output logic [LANES-1:0][5:0][2:0] slicer_unit_b,
  output logic [LANES-1:0][5:0]      slicer_cal,
  output logic [PHASE_BITS-1:0]      rx_phase,
  output logic                       rx_phase_rst,
  output logic [LANES-1:0][3:0]      rx_duty
);

  // refuse more lanes than the register map holds
  if (LANES < 1 || LANES > 16) begin : g_lanes_check
    $error("gorva_logic: LANES must be 1 to 16");
  end

  // divide ck_2g by four
  logic       fast_rst_n;
  logic [1:0] phase_count;

  gorva_reset_sync u_fast_reset (.clk(ck_2g), .rst_n(rst_n), .rst_sync_n(fast_rst_n));

  always_ff @(posedge ck_2g or negedge fast_rst_n)
    if (!fast_rst_n) phase_count <= '0;
    else             phase_count <= phase_count + 2'd1;

  assign word_clk = phase_count[1];

  // release reset on the word clock
  logic word_rst_n;

  gorva_reset_sync u_word_reset (.clk(word_clk), .rst_n(fast_rst_n), .rst_sync_n(word_rst_n));

  // decode the register port
  gorva_regs_pkg::gorva_regs__in_t  hwif_in;
  gorva_regs_pkg::gorva_regs__out_t hwif_out;

  gorva_regs u_regs (
    .clk(word_clk),
    .arst_n(word_rst_n),
    .s_apb_psel(s_apb_psel),
    .s_apb_penable(s_apb_penable),
    .s_apb_pwrite(s_apb_pwrite),
    .s_apb_paddr(s_apb_paddr),
    .s_apb_pwdata(s_apb_pwdata),
    .s_apb_pready(s_apb_pready),
    .s_apb_prdata(s_apb_prdata),
    .s_apb_pslverr(s_apb_pslverr),
    .hwif_in(hwif_in),
    .hwif_out(hwif_out)
  );

  // run the training
  logic [1:0]                  mode;
  logic                        meas_req;
  logic [LANES-1:0]            meas_ack;
  logic [LANES-1:0][15:0]      meas_ones;
  logic [2:0]                  meas_slicer;
  logic [LANES-1:0][15:0]      meas_errors;
  tx_select_t                  tx_select;
  logic [1:0]                  tx_level;
  logic [5:0][31:0]            timeout;
  logic [3:0][8:0]             cal_level;
  logic                        busy;
  logic                        done;
  logic [2:0]                  step;
  logic                        phase_found;
  logic [5:0]                  timeout_flags;
  logic [15:0]                 completed;
  logic [PHASE_BITS-1:0]       window_start;
  logic [PHASE_BITS:0]         window_length;
  logic [PHASE_CODES-1:0]      phase_pass;
  logic [LANES-1:0][5:0]       cal_fail;
  logic [LANES-1:0]            level_fail;
  logic [LANES-1:0][3:0][12:0] levels;
  logic [LANES-1:0][15:0]      check_errors;
  logic [LANES-1:0]            lane_enable;
  logic [PHASE_BITS-1:0]       phase_next;

  assign mode        = hwif_out.ctrl.mode.value;
  assign lane_enable = hwif_out.lane_enable.enable.value[LANES-1:0];
  assign timeout     = {hwif_out.timeout_step6.cycles.value, hwif_out.timeout_step5.cycles.value,
                        hwif_out.timeout_step4.cycles.value, hwif_out.timeout_step3.cycles.value,
                        hwif_out.timeout_step2.cycles.value, hwif_out.timeout_step1.cycles.value};
  assign cal_level   = {hwif_out.cal_level_high.level3.value, hwif_out.cal_level_high.level2.value,
                        hwif_out.cal_level_low.level1.value, hwif_out.cal_level_low.level0.value};

  gorva_train #(.LANES(LANES)) u_train (
    .clk(word_clk),
    .rst_n(word_rst_n),
    .mode(mode),
    .start(hwif_out.ctrl.start.value),
    .retrain(hwif_out.ctrl.phase_retrain.value),
    .lane_enable(lane_enable),
    .settle(hwif_out.settle.cycles.value),
    .dwell(hwif_out.dwell.words.value),
    .timeout(timeout),
    .cal_level(cal_level),
    .phase_manual(hwif_out.phase_ctrl.manual.value),
    .phase_manual_code(hwif_out.phase_ctrl.code.value),
    .meas_req(meas_req),
    .meas_ack(meas_ack),
    .meas_slicer(meas_slicer),
    .meas_ones(meas_ones),
    .meas_errors(meas_errors),
    .tx_select(tx_select),
    .tx_level(tx_level),
    .level_trim(level_trim),
    .threshold(threshold),
    .slicer_trim(slicer_trim),
    .slicer_cal(slicer_cal),
    .rx_phase(phase_next),
    .busy(busy),
    .done(done),
    .step(step),
    .phase_found(phase_found),
    .timeout_flags(timeout_flags),
    .completed(completed),
    .window_start(window_start),
    .window_length(window_length),
    .phase_pass(phase_pass),
    .cal_fail(cal_fail),
    .level_fail(level_fail),
    .levels(levels),
    .check_errors(check_errors)
  );

  // Register the phase code, so that it and the interpolator reset change on the same edge. The
  // reset shorts the mixing nodes for PHASE_RESET_CYCLES word cycles after each code change and
  // after the logic's own reset.
  localparam logic [1:0] PHASE_RESET_CYCLES = 2'd3;

  logic [1:0] phase_reset_count;

  always_ff @(posedge word_clk or negedge word_rst_n)
    if (!word_rst_n) begin
      rx_phase          <= '0;
      rx_phase_rst      <= 1'b1;
      phase_reset_count <= PHASE_RESET_CYCLES - 2'd1;
    end else begin
      rx_phase <= phase_next;
      if (phase_next != rx_phase) begin
        rx_phase_rst      <= 1'b1;
        phase_reset_count <= PHASE_RESET_CYCLES - 2'd1;
      end else if (phase_reset_count != '0) begin
        phase_reset_count <= phase_reset_count - 2'd1;
      end else begin
        rx_phase_rst <= 1'b0;
      end
    end

  // turn the error clear into a toggle
  logic clear_toggle;

  always_ff @(posedge word_clk or negedge word_rst_n)
    if (!word_rst_n)                           clear_toggle <= 1'b0;
    else if (hwif_out.ctrl.clear_errors.value) clear_toggle <= ~clear_toggle;

  // build the lanes
  logic [LANES-1:0][15:0] running_errors;
  logic [LANES-1:0]       lock;
  logic                   nrz;

  assign nrz = (mode == MODE_NRZ);

  for (genvar lane = 0; lane < LANES; lane++) begin : g_lane
    gorva_tx_lane #(.SEED(7'(lane + 1))) u_tx (
      .word_clk(word_clk),
      .word_rst_n(word_rst_n),
      .select(tx_select),
      .nrz(nrz),
      .level(tx_level),
      .ck_2g(ck_2g),
      .fast_rst_n(fast_rst_n),
      .load(phase_count == 2'd3),
      .msb_nibble(msb_nibble[lane]),
      .msb_post_nibble(msb_post_nibble[lane]),
      .lsb_nibble(lsb_nibble[lane]),
      .lsb_post_nibble(lsb_post_nibble[lane])
    );

    gorva_rx_lane u_rx (
      .rst_n(rst_n),
      .rck0(rck0[lane]),
      .rx_bits(rx_bits[lane]),
      .word_clk(word_clk),
      .word_rst_n(word_rst_n),
      .nrz(nrz),
      .dwell(hwif_out.dwell.words.value),
      .slicer(meas_slicer),
      .meas_req(meas_req),
      .meas_ack(meas_ack[lane]),
      .clear_toggle(clear_toggle),
      .running_errors(running_errors[lane]),
      .lock(lock[lane]),
      .hold_ones(meas_ones[lane]),
      .hold_errors(meas_errors[lane])
    );

    // clamp the post tap and turn it off in idle
    logic [3:0] post_value;

    assign post_value = hwif_out.lane[lane].tx.post_tap.value;
    assign hwif_in.lane[lane].tx.post_tap.next = 4'd12;
    assign hwif_in.lane[lane].tx.post_tap.we   = (post_value > 4'd12);

    always_ff @(posedge word_clk or negedge word_rst_n)
      if (!word_rst_n)              post_tap[lane] <= '0;
      else if (mode == MODE_IDLE)   post_tap[lane] <= '0;
      else if (post_value > 4'd12)  post_tap[lane] <= 4'd12;
      else                          post_tap[lane] <= post_value;

    // report lane status
    assign hwif_in.lane[lane].status.cal_fail.next   = cal_fail[lane];
    assign hwif_in.lane[lane].status.level_fail.next = level_fail[lane];
    assign hwif_in.lane[lane].status.prbs_lock.next  = lock[lane];
    assign hwif_in.lane[lane].level_trim.code.next   = level_trim[lane];
    assign hwif_in.lane[lane].threshold.th0.next     = threshold[lane][0];
    assign hwif_in.lane[lane].threshold.th1.next     = threshold[lane][1];
    assign hwif_in.lane[lane].threshold.th2.next     = threshold[lane][2];
    assign hwif_in.lane[lane].trim_low.slicer0.next  = slicer_trim[lane][0];
    assign hwif_in.lane[lane].trim_low.slicer1.next  = slicer_trim[lane][1];
    assign hwif_in.lane[lane].trim_low.slicer2.next  = slicer_trim[lane][2];
    assign hwif_in.lane[lane].trim_low.slicer3.next  = slicer_trim[lane][3];
    assign hwif_in.lane[lane].trim_high.slicer4.next = slicer_trim[lane][4];
    assign hwif_in.lane[lane].trim_high.slicer5.next = slicer_trim[lane][5];
    assign hwif_in.lane[lane].level_low.level0.next  = levels[lane][0];
    assign hwif_in.lane[lane].level_low.level1.next  = levels[lane][1];
    assign hwif_in.lane[lane].level_high.level2.next = levels[lane][2];
    assign hwif_in.lane[lane].level_high.level3.next = levels[lane][3];
    assign hwif_in.lane[lane].prbs.running.next      = running_errors[lane];
    assign hwif_in.lane[lane].prbs.check.next        = check_errors[lane];

    // drive the receive duty trim from its register
    assign rx_duty[lane] = hwif_out.lane[lane].rx_duty.code.value;
  end

  // decode each trim code for the slicer's switches
  // Bits 0 to 3 go out with their complements and bits 4 and 5 as three equal thermometer units,
  // so the carries into the upper bits switch one unit, never a binary pair against the rest.
  for (genvar lane = 0; lane < LANES; lane++) begin : g_trim_decode
    for (genvar slicer = 0; slicer < 6; slicer++) begin : g_slicer
      logic [1:0] upper;

      assign upper = slicer_trim[lane][slicer][5:4];
      assign slicer_trim_b[lane][slicer] = ~slicer_trim[lane][slicer][3:0];
      assign slicer_unit[lane][slicer]   = {&upper, upper[1], |upper};
      assign slicer_unit_b[lane][slicer] = ~{&upper, upper[1], |upper};
    end
  end

  // read absent lanes as zero
  for (genvar lane = LANES; lane < 16; lane++) begin : g_absent
    assign hwif_in.lane[lane] = '{default: '0};
  end

  // gather summary status
  logic [15:0] lane_cal_fail;
  logic [15:0] lane_level_fail;
  logic [15:0] lane_lock;

  always_comb begin
    lane_cal_fail   = '0;
    lane_level_fail = '0;
    lane_lock       = '0;
    for (int l = 0; l < LANES; l++) begin
      lane_cal_fail[l]   = (cal_fail[l] != '0);
      lane_level_fail[l] = level_fail[l];
      lane_lock[l]       = lock[l];
    end
  end

  assign hwif_in.status.busy.next           = busy;
  assign hwif_in.status.done.next           = done;
  assign hwif_in.status.step.next           = step;
  assign hwif_in.status.phase_found.next    = phase_found;
  assign hwif_in.status.any_cal_fail.next   = |(lane_cal_fail & 16'(lane_enable));
  assign hwif_in.status.any_level_fail.next = |(lane_level_fail & 16'(lane_enable));
  assign hwif_in.status.any_timeout.next    = |timeout_flags;
  assign hwif_in.status.completed.next      = completed;
  assign hwif_in.timeout_flags.step.next    = timeout_flags;
  assign hwif_in.phase_status.code.next          = rx_phase;
  assign hwif_in.phase_status.window_start.next  = window_start;
  assign hwif_in.phase_status.window_length.next = window_length;
  for (genvar word = 0; word < PHASE_CODES / 32; word++) begin : g_phase_pass
    assign hwif_in.phase_pass[word].pass.next = phase_pass[32 * word +: 32];
  end
  assign hwif_in.lane_flags.cal_fail.next   = lane_cal_fail;
  assign hwif_in.lane_flags.level_fail.next = lane_level_fail;
  assign hwif_in.prbs_lock.lock.next        = lane_lock;

endmodule

# Kit tables

TABLE_CORNERS := tt ss_hot ss_cold ff_cold
TABLE_STAMPS := $(TABLE_CORNERS:%=$(BUILD)/tables/%/tables.ok)

.PHONY: tables
tables: $(TABLE_STAMPS)

$(BUILD)/tables/%/tables.ok: tables/run_corner tables/devices.sp tables/inverter.sp benches/ngrun
	@rm -f $@
	tables/run_corner $* $(BUILD)/tables/$*
	@touch $@

# Run the corners one after another, also under make -j, to keep one ngspice at a time.
$(BUILD)/tables/ss_hot/tables.ok: | $(BUILD)/tables/tt/tables.ok
$(BUILD)/tables/ss_cold/tables.ok: | $(BUILD)/tables/ss_hot/tables.ok
$(BUILD)/tables/ff_cold/tables.ok: | $(BUILD)/tables/ss_cold/tables.ok

IVERILOG ?= iverilog
RTL_DIR := build/rtl

rtl: $(RTL_DIR)/cal_check.vvp $(RTL_DIR)/cal_record.vvp

# ngspice's d_cosim loads this image through ivlng, so it must come from the same Icarus release as its libvvp
$(RTL_DIR)/cal_check.vvp: rtl/cal_sar.sv benches/cal_check.sv | $(RTL_DIR)
	$(IVERILOG) -g2012 -o $@ -s cal_check rtl/cal_sar.sv benches/cal_check.sv

# seeded calibrations of the model's column, for the trim bench
$(RTL_DIR)/cal_record.vvp: rtl/cal_sar.sv model/channel_model.sv benches/cal_harness.sv benches/cal_record.sv | $(RTL_DIR)
	$(IVERILOG) -g2012 -o $@ -s cal_record rtl/cal_sar.sv model/channel_model.sv benches/cal_harness.sv benches/cal_record.sv

$(RTL_DIR):
	mkdir -p $@

.PHONY: rtl

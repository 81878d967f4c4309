IVERILOG ?= iverilog
BUILD    ?= build

RTL_SOURCES := rtl/trimseq.sv

.PHONY: rtl clean

rtl: $(BUILD)/rtl/trimseq.vvp

$(BUILD)/rtl/trimseq.vvp: $(RTL_SOURCES)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s trimseq -o $@ $(RTL_SOURCES)

clean:
	rm -rf $(BUILD)

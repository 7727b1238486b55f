.PHONY: rtl logic

rtl: build/control_cosim

build/control_cosim: rtl/control.sv rtl/control_cosim.sv
	mkdir -p build
	iverilog -g2012 -o build/control_cosim rtl/control.sv rtl/control_cosim.sv

logic:
	@bash benches/logic/run.sh

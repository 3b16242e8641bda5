# Stand-in for the flow Makefile that stops in the floorplan

all:
	@echo "Running synth.tcl, stage 1_synth"
	@echo "Running floorplan.tcl, stage 2_1_floorplan"
	@echo "[ERROR IFP-0024] Core area is too small for the instances"
	@exit 2

# Stands in for the flow's Makefile: a step that fails.
all:
	@echo "[ERROR GPL-0302] Use a higher -density or re-floorplan with a larger core area."
	@exit 2

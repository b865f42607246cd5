# sample_hold_cds layout: the kit's PCells placed and wired by a KLayout script, and its picture for the docs

PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_DIR := build/gds

.PHONY: layout

layout: $(LAYOUT_DIR)/sample_hold_cds.gds

# The script writes both files, so the picture in doc/ always shows the GDS that sign-off reads.
$(LAYOUT_DIR)/sample_hold_cds.gds doc/sample_hold_cds_layout.png &: layout/sample_hold_cds.py cells/sample_hold_cds.sp \
		cells/ota_folded_cascode.sp
	$(PYTHON_EXE) layout/sample_hold_cds.py $(LAYOUT_DIR)/sample_hold_cds.gds doc/sample_hold_cds_layout.png

# gm/ID tables, included by the Makefile

CHAR_DEVICES_sky130 := nfet_01v8 pfet_01v8
CHAR_DEVICES_sg13g2 := sg13_lv_nmos sg13_lv_pmos
CHAR_KIT_sky130 := sky130
CHAR_KIT_sg13g2 := ihp-sg13g2
CHAR_CORNERS := tt_n40 tt_27 tt_125 ss_n40 ss_27 ss_125 ff_n40 ff_27 ff_125
CHAR_TABLE_DIR := tests/cases/char
CHAR_CHECK_DIR := build/char-check
CHAR_CHECK_TABLES := sky130/nfet_01v8_tt_27 sg13g2/sg13_lv_nmos_tt_27

CHAR_TABLES := $(foreach build,sky130 sg13g2,$(foreach device,$(CHAR_DEVICES_$(build)),\
	$(foreach corner,$(CHAR_CORNERS),$(CHAR_TABLE_DIR)/$(build)/$(device)_$(corner).tsv)))

# The amplifier's nMOS at its finger width, read from the design source
CHAR_FINGER_DEVICE_sky130 := nfet_01v8
CHAR_FINGER_DEVICE_sg13g2 := sg13_lv_nmos
finger_width = $(shell echo 'source designs/invamp.tcl; puts [dict get [::design::invamp::choices $(1)] finger wn]' | tclsh)
CHAR_FINGER_sky130 := $(call finger_width,sky130)
CHAR_FINGER_sg13g2 := $(call finger_width,ihp-sg13g2)
$(foreach build,sky130 sg13g2,$(if $(CHAR_FINGER_$(build)),,$(error designs/invamp.tcl gives no finger width for $(build))))

FINGER_TABLES := $(foreach build,sky130 sg13g2,$(foreach corner,$(CHAR_CORNERS),\
	build/$(build)/tables/$(CHAR_FINGER_DEVICE_$(build))_w$(CHAR_FINGER_$(build))_$(corner).tsv))

# Included ahead of the first rule of the Makefile, so keep its default goal
CHAR_SAVED_GOAL := $(.DEFAULT_GOAL)

# One rule a table: build folder, device, corner
define CHAR_RULE
$(CHAR_TABLE_DIR)/$(1)/$(2)_$(3).tsv:
	tclsh tools/char.tcl $(CHAR_KIT_$(1)) $(2) $(3) $$@ build/char/$(1)/$(2)_$(3)

$(CHAR_CHECK_DIR)/$(1)/$(2)_$(3).tsv:
	tclsh tools/char.tcl $(CHAR_KIT_$(1)) $(2) $(3) $$@ $(CHAR_CHECK_DIR)/$(1)/$(2)_$(3)

char-check-$(1)-$(2)_$(3): $(CHAR_CHECK_DIR)/$(1)/$(2)_$(3).tsv
	tclsh tools/char_compare.tcl $(CHAR_TABLE_DIR)/$(1)/$(2)_$(3).tsv $$<
endef

$(foreach build,sky130 sg13g2,$(foreach device,$(CHAR_DEVICES_$(build)),\
	$(foreach corner,$(CHAR_CORNERS),$(eval $(call CHAR_RULE,$(build),$(device),$(corner))))))

# Build folder, device, corner, width. These follow the design, so they are
# made with it and not committed, which keeps the committed tables inside their
# size cap.
define CHAR_FINGER_RULE
build/$(1)/tables/$(2)_w$(4)_$(3).tsv: nantic/char.tcl nantic/kit.tcl
	tclsh tools/char.tcl $(CHAR_KIT_$(1)) $(2) $(3) $$@ build/char/$(1)/$(2)_w$(4)_$(3) $(4)
endef

$(foreach build,sky130 sg13g2,$(foreach corner,$(CHAR_CORNERS),\
	$(eval $(call CHAR_FINGER_RULE,$(build),$(CHAR_FINGER_DEVICE_$(build)),$(corner),$(CHAR_FINGER_$(build))))))

CHAR_CHECKS := $(foreach table,$(CHAR_CHECK_TABLES),char-check-$(subst /,-,$(table)))

# The tables are remade on every call of char, because their inputs are the
# kits under PDK_ROOT and ngspice. They are not phony, so that the sizer can
# depend on them without remaking them.
.PHONY: char char-check char-plots $(CHAR_CHECK_TABLES:%=$(CHAR_CHECK_DIR)/%.tsv) $(CHAR_CHECKS)

char:
	$(MAKE) --always-make $(CHAR_TABLES)

char-check: $(CHAR_CHECKS)

# Designer plots of the committed tables
char-plots:
	tclsh tools/char_plots.tcl $(CHAR_TABLE_DIR) build/char-plots doc/char

.DEFAULT_GOAL := $(CHAR_SAVED_GOAL)

# f3db at -40, 25 and 85 C and HD3 of filter_core at the three corners, with every
# res_high_po device on the kit's per-device model, beside the combined figures,
# into $(REC_BUILD)/resistors through rec_sim of mk/records.mk
RES_JOBS ?= 3
RES_CORNERS := tt,ss_n40C_1v62,ff_85C_1v98

.PHONY: records-resistors

records-resistors: REC_JOBS = $(RES_JOBS)
records-resistors: records-netlists
	$(call rec_sim,resistors,records/resistors.toml,perdevice_ac perdevice_hd3,--corner $(RES_CORNERS),$$bench )
	$(call rec_sim,resistors,records/resistors.toml,perdevice_models,--corner tt,$$bench )

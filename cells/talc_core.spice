.include rmc_ftrim.spice
.include rmc_feedback.spice
.include rmc_stage1.spice
.include rmc_stage2.spice

.subckt talc_core VDD VSS CARB SNSP SNSN VCN VCP VBN VBQ FTRIM3 FTRIM2 FTRIM1 FTRIM0
+ QTRIM2 QTRIM1 QTRIM0 PARKB PARK AOUTP AOUTN
XS1 VDD VSS SNSP SNSN CARB VCN VCP VBN VBQ FTRIM3 FTRIM2 FTRIM1 FTRIM0 QTRIM2 QTRIM1 QTRIM0
+ PARKB PARK O1P O1N rmc_stage1
XS2 VDD VSS O1P O1N VCN VCP VBN VBQ FTRIM3 FTRIM2 FTRIM1 FTRIM0 PARKB PARK AOUTP AOUTN rmc_stage2
.ends talc_core

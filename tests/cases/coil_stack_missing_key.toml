# ============================================================================
# coil_stack_missing_key.toml   metal stack without TopMetal2 sheet resistance
# ============================================================================
# Each figure is the typical value typed from the SG13G2 Process Specification
# (Rev. 1.2) or the SG13G2 Layout Rules (Rev. 0.4), with its section beside it.

# ----------------------------------------------------------------------------
# Spiral and underpass metals
# ----------------------------------------------------------------------------
[topmetal2]
thickness_um    = 3.0      # TTM2, Process Specification 2.16
tc1_ppm         = 3800.0   # TC1RSTM2, Process Specification 2.13
min_width_um    = 2.0      # TM2.a, Layout Rules 5.25
min_space_um    = 2.0      # TM2.b, Layout Rules 5.25
wide_space_um   = 5.0      # TM2.bR, Layout Rules 5.25
wide_width_um   = 5.0      # TM2.bR, Layout Rules 5.25

[topmetal1]
thickness_um    = 2.0      # TTM1, Process Specification 2.16
sheet_mohm      = 18.0     # RSTM1, Process Specification 2.13
tc1_ppm         = 3700.0   # TC1RSTM1, Process Specification 2.13

# ----------------------------------------------------------------------------
# Layers between the silicon surface and TopMetal2, bottom up
# ----------------------------------------------------------------------------
[layers]
sti_um          = 0.40     # TSTI, Process Specification 2.16
ild0_um         = 0.64     # TILD0, Process Specification 2.16
metal1_um       = 0.42     # TMET1, Process Specification 2.16
ild1_um         = 0.54     # TILD1, Process Specification 2.16
metal2_um       = 0.49     # TMET2, Process Specification 2.16
ild2_um         = 0.54     # TILD2, Process Specification 2.16
metal3_um       = 0.49     # TMET3, Process Specification 2.16
ild3_um         = 0.54     # TILD3, Process Specification 2.16
metal4_um       = 0.49     # TMET4, Process Specification 2.16
ild4_um         = 0.54     # TILD4, Process Specification 2.16
metal5_um       = 0.49     # TMET5, Process Specification 2.16
ildtm1_um       = 0.85     # TILDTM1, Process Specification 2.16
iltm2_um        = 2.80     # TILTM2, Process Specification 2.16

[oxide]
# The specification lists no permittivity. This value follows from CATOPMET2
# (13 aF/um2, section 2.17) across TILTM2 (2.8 um, section 2.16).
permittivity    = 4.1      # Process Specification 2.16 and 2.17

# ----------------------------------------------------------------------------
# Substrate
# ----------------------------------------------------------------------------
[substrate]
resistivity_ohm_cm = 50.0  # RSBLK, Process Specification 2.13

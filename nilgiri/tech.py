# ------------------------------------------------------------------------
# tech.py  SKY130 layers and design-rule values
# ------------------------------------------------------------------------
"""Layer numbers and the rule values that the generators draw to.

Values are in micrometres and carry the rule names of the SKY130 periodic
rule table. Every value lies on the 5 nm manufacturing grid.
"""

import math

GRID = 0.005
DBU = 0.001

# ------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
LI_LABEL = (67, 5)
LI_PIN = (67, 16)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN = (68, 16)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN = (69, 16)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_LABEL = (71, 5)
MET4_PIN = (71, 16)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
HVTP = (78, 44)
PRBOUNDARY = (235, 4)

LABELS = {MET1: MET1_LABEL, MET2: MET2_LABEL, MET3: MET3_LABEL,
          MET4: MET4_LABEL, LI: LI_LABEL}
PINS = {MET1: MET1_PIN, MET2: MET2_PIN, MET3: MET3_PIN, MET4: MET4_PIN,
        LI: LI_PIN}

# ------------------------------------------------------------------------
# Wells and implants
# ------------------------------------------------------------------------
NWELL_WIDTH = 0.84            # nwell.1
NWELL_SPACE = 1.27            # nwell.2a
NWELL_ENCLOSE_PDIFF = 0.18    # difftap.8
NWELL_ENCLOSE_NTAP = 0.18     # difftap.10
NWELL_SPACE_NDIFF = 0.34      # difftap.9
NWELL_SPACE_PTAP = 0.13       # difftap.11
IMPLANT_WIDTH = 0.38          # nsd.1, psd.1
IMPLANT_SPACE = 0.38          # nsd.2, psd.2
IMPLANT_ENCLOSE_DIFF = 0.125  # nsd.5a, psd.5a
LVTN_WIDTH = 0.38             # lvtn.1a
LVTN_SPACE = 0.38             # lvtn.2
LVTN_ENCLOSE_GATE = 0.18      # lvtn.4b

# ------------------------------------------------------------------------
# Diffusion and poly
# ------------------------------------------------------------------------
DIFF_WIDTH = 0.15             # difftap.1
MOS_WIDTH = 0.42              # difftap.2
DIFF_SPACE = 0.27             # difftap.3
POLY_WIDTH = 0.15             # poly.1a
POLY_SPACE = 0.21             # poly.2
POLY_SPACE_DIFF = 0.075       # poly.4
DIFF_EXTEND_GATE = 0.25       # poly.7
POLY_EXTEND_DIFF = 0.13       # poly.8

# ------------------------------------------------------------------------
# Local interconnect and contacts
# ------------------------------------------------------------------------
LICON_SIZE = 0.17             # licon.1
LICON_SPACE = 0.17            # licon.2
DIFF_ENCLOSE_LICON = 0.04     # licon.5a
DIFF_ENCLOSE_LICON_END = 0.06  # licon.5c
TAP_ENCLOSE_LICON = 0.12      # licon.7
POLY_ENCLOSE_LICON = 0.05     # licon.8
POLY_ENCLOSE_LICON_END = 0.08  # licon.8a
LICON_SPACE_GATE = 0.055      # licon.11
POLY_LICON_SPACE_DIFF = 0.19  # licon.14
NPC_ENCLOSE_LICON = 0.1       # licon.15
NPC_WIDTH = 0.27              # npc.1
LI_WIDTH = 0.17               # li.1
LI_SPACE = 0.17               # li.3
LI_ENCLOSE_LICON_END = 0.08   # li.5
LI_AREA = 0.0561              # li.6
MCON_SIZE = 0.17              # ct.1
MCON_SPACE = 0.19             # ct.2

# ------------------------------------------------------------------------
# Metal
# ------------------------------------------------------------------------
MET1_WIDTH = 0.14             # m1.1
MET1_SPACE = 0.14             # m1.2
MET1_WIDE = 3.0               # m1.3b, width above which the wide spacing holds
MET1_SPACE_WIDE = 0.28        # m1.3b
MET1_ENCLOSE_MCON = 0.03      # m1.4
MET1_ENCLOSE_MCON_END = 0.06  # m1.5
MET1_AREA = 0.083             # m1.6
MET1_HOLE_AREA = 0.14         # m1.7
VIA1_SIZE = 0.15              # via.1a
VIA1_SPACE = 0.17             # via.2
MET1_ENCLOSE_VIA1 = 0.055     # via.4a
MET1_ENCLOSE_VIA1_END = 0.085  # via.5a
MET2_WIDTH = 0.14             # m2.1
MET2_SPACE = 0.14             # m2.2
MET2_WIDE = 3.0               # m2.3b, width above which the wide spacing holds
MET2_SPACE_WIDE = 0.28        # m2.3b
MET2_ENCLOSE_VIA1 = 0.055     # m2.4
MET2_ENCLOSE_VIA1_END = 0.085  # m2.5
MET2_AREA = 0.0676            # m2.6
MET2_HOLE_AREA = 0.14         # m2.7
VIA2_SIZE = 0.2               # via2.1a
VIA2_SPACE = 0.2              # via2.2
MET2_ENCLOSE_VIA2 = 0.04      # via2.4
MET2_ENCLOSE_VIA2_END = 0.085  # via2.5
MET3_WIDTH = 0.3              # m3.1
MET3_SPACE = 0.3              # m3.2
MET3_SPACE_WIDE = 0.4         # m3.3cd
MET3_ENCLOSE_VIA2 = 0.065     # m3.4
MET3_AREA = 0.24              # m3.6
VIA3_SIZE = 0.2               # via3.1
VIA3_SPACE = 0.2              # via3.2
MET3_ENCLOSE_VIA3 = 0.06      # via3.4
MET3_ENCLOSE_VIA3_END = 0.09  # via3.5
MET4_WIDTH = 0.3              # m4.1
MET4_SPACE = 0.3              # m4.2
MET4_ENCLOSE_VIA3 = 0.065     # m4.3
MET4_AREA = 0.24              # m4.4a
MET4_SPACE_WIDE = 0.4         # m4.5ab
WIDE_METAL = 3.0              # m3.3cd, m4.5ab

# ------------------------------------------------------------------------
# MOS varactor
# ------------------------------------------------------------------------
VAR_LENGTH = 0.18             # var.1 (varac.1)
VAR_WIDTH = 1.0               # var.2 (varac.2)
TAP_EXTEND_VAR = 0.25         # var.4
LICON_SPACE_VAR = 0.25        # varac.4, licon.10
NWELL_ENCLOSE_VAR_POLY = 0.15  # varac.5
VAR_TAP_SPACE_DIFFTAP = 0.27  # varac.6

# ------------------------------------------------------------------------
# MIM capacitor (capm on met3)
# ------------------------------------------------------------------------
CAPM_WIDTH = 1.0              # capm.1
CAPM_SPACE = 0.84             # capm.2a
CAPM_PLATE_SPACE = 1.2        # capm.2b
MET3_ENCLOSE_CAPM = 0.14      # capm.3
CAPM_ENCLOSE_VIA3 = 0.14      # capm.4
CAPM_SPACE_VIA3 = 0.14        # capm.5
CAPM_SPACE_VIA2 = 0.14        # capm.8
# Magic's full rules ask 1.34 um for capm.11 where the KLayout deck asks
# 0.5 um, so the larger value is kept.
CAPM_SPACE_MET3 = 1.34        # capm.11


def snap(value):
    """Round a length in micrometres to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


def snap_up(value):
    """Round a length up to the manufacturing grid."""
    steps = value / GRID
    whole = round(steps)
    if abs(steps - whole) < 1e-6:
        return round(whole * GRID, 3)
    return round(math.ceil(steps) * GRID, 3)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6

# LAYERS, AS IN THE KIT'S LAYERS_DEF.PY
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)

LABEL = {
    LI: (67, 5),
    MET1: (68, 5),
    MET2: (69, 5),
    MET3: (70, 5),
    MET4: (71, 5),
    MET5: (72, 5),
}

# SIZES IN NM
GRID = 5

# CUT SIZE AND SPACING
CUTS = {
    LICON: (170, 170),
    MCON: (170, 190),
    VIA1: (150, 170),
    VIA2: (200, 200),
    VIA3: (200, 200),
    VIA4: (800, 800),
}

# the metal below and above each cut, with its enclosure
STACK = [
    (LI, MCON, MET1, 0, 60),
    (MET1, VIA1, MET2, 85, 85),
    (MET2, VIA2, MET3, 85, 85),
    (MET3, VIA3, MET4, 90, 90),
    (MET4, VIA4, MET5, 190, 310),
]

METALS = [LI, MET1, MET2, MET3, MET4, MET5]

MIN_AREA = {LI: 56100, MET1: 83000, MET2: 67600, MET3: 240000, MET4: 240000, MET5: 4000000}

"""SG13G2 layer numbers."""

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
SALBLOCK = (28, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
HEATTRANS = (51, 0)
HEATRES = (52, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
RECOG_ESD = (99, 30)
EXTBLOCK = (111, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
POLYRES = (128, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)

# metals by the technology LEF's names, bottom up
METALS = {
    "Metal1": METAL1,
    "Metal2": METAL2,
    "Metal3": METAL3,
    "Metal4": METAL4,
    "Metal5": METAL5,
    "TopMetal1": TOPMETAL1,
    "TopMetal2": TOPMETAL2,
}

PIN = 2
TEXT = 25

# layers taken over from the device generators; their pin and substrate marks are left out
DEVICE_LAYERS = [ACTIV, GATPOLY, CONT, METAL1, PSD, SALBLOCK, NWELL, THICKGATEOX,
                 HEATTRANS, HEATRES, EXTBLOCK, POLYRES]

# the ESD diodes bring their own Metal2 combs
ESD_LAYERS = DEVICE_LAYERS + [VIA1, METAL2, RECOG_ESD]


def pin_of(layer):
    return (layer[0], PIN)


def text_of(layer):
    return (layer[0], TEXT)

# kd_boost layout

import sys

from draw import HALF, Block, at, tracks

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/kd_boost.gds"

boost = Block("kd_boost")
UNIT_GAP = 0.42
GROUP_GAP = 1.6


def width(length, fingers):
    return fingers * (length + 0.38) + 0.3


# Rows, bottom to top
Y_M, Y_R, Y_T, Y_P, Y_CAP = 2.2, 6.2, 11.8, 14.6, 21.0
Y_PD = Y_R - 1.0
Y_VBP = Y_P - 1.0
X_VSS = 16.4
X_CG = 19.4

# Booster PMOS in one row on VDD, the REF pair in the middle
pair_width = width(0.5, 2)
tail_width = width(0.5, 6)
middle = width(0.5, 1) + UNIT_GAP + width(0.5, 2)
pair_span = 4 * pair_width + 3 * UNIT_GAP
pair_left = -middle / 2 - GROUP_GAP - pair_span
rails = tracks(Y_P, VDD=[0], BT1=[2], BT2=[2], RG=[2], CG1=[4], CG2=[4], RFD=[4], BD1=[6], BD2=[6])
pair_centre = {}
for side, booster in ((-1, "1"), (1, "2")):
    bt, cg, bd, f = "BT" + booster, "CG" + booster, "BD" + booster, "F" + booster
    part = "left" if side < 0 else "right"
    start = pair_left if side < 0 else middle / 2 + GROUP_GAP
    x = start
    for device in "ABBA":
        if device == "A":
            boost.mos("pmos", 4, 0.5, 2, x, Y_P, bt, cg, f, "bottom", rails)
        else:
            boost.mos("pmos", 4, 0.5, 2, x, Y_P, bt, bd, "REF", "top", rails)
        x += pair_width + UNIT_GAP
    pair_centre[booster] = start + pair_span / 2

    # Tail on the outer side of its pair
    tail_x = start - UNIT_GAP - tail_width if side < 0 else start + pair_span + UNIT_GAP
    boost.mos("pmos", 4, 0.5, 6, tail_x, Y_P, "VDD", bt, "VBP", "bottom", rails, groups={"VBP": part})
    boost.riser("VBP", tail_x + tail_width / 2 - side * 1.0, [(Y_P - 0.48, part), Y_VBP])
    tap_x = tail_x - 0.6 - 1.0 if side < 0 else tail_x + tail_width + 0.6
    boost.tap("ntap1", tap_x, Y_P, 1.0, 4.0, "VDD", rails["VDD"])
    edge = tap_x if side < 0 else tap_x + 1.0
    if side < 0:
        well_left = edge - 0.31
        psd_left = tail_x - 0.18
    else:
        well_right = edge + 0.31
        psd_right = tail_x + tail_width + 0.18

# REF sources
x_rfp = -middle / 2
x_rff = x_rfp + width(0.5, 1) + UNIT_GAP
boost.mos("pmos", 4, 0.5, 1, x_rfp, Y_P, "VDD", "RG", "VBP", "bottom", rails, groups={"VBP": "middle"})
boost.mos("pmos", 4, 0.5, 2, x_rff, Y_P, "VDD", "RFD", "VBP", "bottom", rails, groups={"VBP": "middle"})
boost.box("psd", psd_left, Y_P - 0.3, psd_right, Y_P + 4.3)
boost.box("nwell", well_left, Y_P - 0.31, well_right, Y_P + 4.31)

# Mirror loads, ABBA for each booster, dummies at the row ends
load_width = width(1, 1)
span = 10 * load_width + 9 * UNIT_GAP
rails = tracks(Y_M, VSS=[0], BD1=[1], BD2=[1], CG1=[2], CG2=[2])
x = -span / 2
boost.mos("nmos", 2, 1, 1, x, Y_M, "VSS", "VSS", "VSS", "bottom", rails, dummy=True)
x += load_width + UNIT_GAP
for booster in "12":
    for device in "ABBA":
        drain = "BD" + booster if device == "A" else "CG" + booster
        boost.mos("nmos", 2, 1, 1, x, Y_M, "VSS", drain, "BD" + booster, "bottom", rails)
        x += load_width + UNIT_GAP
boost.mos("nmos", 2, 1, 1, x, Y_M, "VSS", "VSS", "VSS", "bottom", rails, dummy=True)
for side in (-1, 1):
    boost.tap("ptap1", side * X_VSS - 0.5, Y_M, 1.0, 2.0, "VSS", rails["VSS"])

# REF devices between the park switches
rails = tracks(Y_R, VSS=[0], REF=[2], CG1=[2], CG2=[2], RFD=[4], RG=[6])
x_rfc = -5.0
x_rfg = x_rfc - UNIT_GAP - width(0.5, 1)
x_rfs = x_rfc + width(1, 5) + UNIT_GAP
boost.mos("nmos", 2, 0.5, 1, x_rfg, Y_R, "VSS", "RG", "RG", "bottom", rails)
boost.mos("nmos", 5, 1, 5, x_rfc, Y_R, "REF", "RFD", "RG", "bottom", rails)
boost.mos("nmos", 5, 1, 3, x_rfs, Y_R, "VSS", "REF", "VBN", "bottom", rails)
for x, drain, part in ((-11.0, "CG1", "left"), (10.2, "CG2", "right")):
    boost.mos("nmos", 0.5, 0.13, 1, x, Y_R, "VSS", drain, "PD", "bottom", rails, groups={"PD": part})
    boost.riser("PD", x + width(0.13, 1) / 2, [(Y_R - 0.48, part), Y_PD])
for side in (-1, 1):
    boost.tap("ptap1", side * X_VSS - 0.5, Y_R, 1.0, 5.0, "VSS", rails["VSS"])

# Substrate ties above and below the NMOS
boost.tap("ptap1", -X_VSS - 0.5, 0.0, 2 * X_VSS + 1.0, 1.0, "VSS", [0.5], xs=[-X_VSS, X_VSS])
boost.tap("ptap1", -X_VSS - 0.5, Y_T, 2 * X_VSS + 1.0, 1.0, "VSS", [Y_T + 0.5], xs=[-X_VSS, X_VSS])

# Risers between rows
x_rg = -middle / 2 - 0.4
boost.riser("VBP", -middle / 2 - 1.2, [(Y_P - 0.48, "middle"), Y_VBP])
boost.riser("RG", x_rg, [at(Y_P, 2), at(Y_R, 6), Y_R - 0.48])
boost.riser("REF", x_rff - UNIT_GAP / 2, [Y_P + 4.48, at(Y_R, 2)])
boost.riser("RFD", middle / 2 + 0.4, [at(Y_P, 4), at(Y_R, 4)])
for side, booster in ((-1, "1"), (1, "2")):
    boost.riser("BD" + booster, pair_centre[booster], [at(Y_P, 6), at(Y_M, 1), Y_M - 0.48])
    boost.riser("CG" + booster, side * X_CG, [at(Y_P, 4), at(Y_R, 2), at(Y_M, 2)])
    boost.riser("VSS", side * X_VSS, [0.5, at(Y_M, 0), at(Y_R, 0), Y_T + 0.5])


# Compensation caps above the PMOS, bottom plate on VSS, top plate on CG
def via_stack(x, y, top):
    boost.square("via3", x, y, 0.19)
    boost.box("m4", x - HALF, y - 0.3, x + HALF, y + 0.3)
    boost.square("via4", x, y, 0.19)
    if top:
        boost.box("m5", x - 0.31, y - 0.31, x + 0.31, y + 0.9)
        boost.square("topvia1", x, y + 0.5, 0.42)


CAP = 6.5
for side, booster in ((-1, "1"), (1, "2")):
    x0 = -X_VSS + 0.3 if side < 0 else X_VSS - 0.3 - CAP
    boost.pcell("cmim", {"w": f"{CAP:.3f}u", "l": f"{CAP:.3f}u"}, x0, Y_CAP)
    for y in (Y_CAP + 1.0, Y_CAP + CAP - 1.0):
        via_stack(side * X_VSS, y, False)
        boost.m3[("VSS", side * X_VSS)].append(y)
    y_top = Y_CAP + 3.5
    via_stack(side * X_CG, y_top, True)
    boost.m3[("CG" + booster, side * X_CG)].append(y_top)
    near, far = (x0 + 1.2, -X_CG - 0.63) if side < 0 else (x0 + CAP - 1.2, X_CG + 0.63)
    boost.box("topmetal1", near, y_top - 0.3, far, y_top + 1.34)

# Port labels in the top cell
for net, x, y in (("VSS", -X_VSS, 10.0), ("CG1", -X_CG, 10.0), ("CG2", X_CG, 10.0)):
    boost.label("m3", net, x, y)
for net, y in (("VDD", at(Y_P, 0)), ("F1", Y_P - 0.48), ("F2", Y_P - 0.48), ("VBP", Y_VBP),
               ("VBN", Y_R - 0.48), ("PD", Y_PD)):
    boost.label_track(net, y)

boost.write(OUTPUT)

# kd_core layout

import sys

from draw import Block, at, tracks

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/kd_core.gds"

core = Block("kd_core")
UNIT_GAP = 0.42

# Rows, bottom to top
Y_S1, Y_S2, Y_C = 3.0, 9.2, 15.4
Y_TIE = 20.2
Y_UB, Y_L, Y_UA = 23.0, 31.3, 39.6
Y_CP, Y_MP = 48.0, 54.5
Y_PD = 1.7
X_VSS = 25.85
X_VDD = 28.65

# Sinks, ABBA in two rows that mirror each other, with dummies at the row ends
sink_pitch = 5 * 1.38 + 0.3
dummy_width = 1.68
for y, order in ((Y_S1, "ABBAAB"), (Y_S2, "BAABBA")):
    rails = tracks(y, VSS=[0, 8], F1=[3], F2=[6])
    span = 6 * sink_pitch + 5 * UNIT_GAP + 2 * (dummy_width + UNIT_GAP)
    x = -span / 2
    core.mos("nmos", 5, 1, 1, x, y, "VSS", "VSS", "VSS", "bottom", rails, dummy=True)
    x += dummy_width + UNIT_GAP
    for device in order:
        drain = "F1" if device == "A" else "F2"
        core.mos("nmos", 5, 1, 5, x, y, "VSS", drain, "VBN", "bottom", rails)
        x += sink_pitch + UNIT_GAP
    core.mos("nmos", 5, 1, 1, x, y, "VSS", "VSS", "VSS", "bottom", rails, dummy=True)
    for side in (-1, 1):
        core.tap("ptap1", side * X_VSS - 0.5, y, 1.0, 5.0, "VSS", rails["VSS"])

# Folding cascodes ABBA in six-finger units, gate bars on opposite sides so that CG1 and CG2 get a track each.
# Finer units would put more source strips on F1 and F2.
cascode_height = 3.75
cascode_width = 6 * 0.88 + 0.3
# Keep an empty track between every two nets, since the tracks run the whole row
CASCODE_TRACKS = {"F1": 0, "O1": 2, "G": 4, "F2": 6}
rails = tracks(Y_C, **{net: [k] for net, k in CASCODE_TRACKS.items()})
x = -(4 * cascode_width + 3 * UNIT_GAP) / 2
for device in "ABBA":
    if device == "A":
        core.mos("nmos", cascode_height, 0.5, 6, x, Y_C, "F1", "O1", "CG1", "bottom", rails)
    else:
        core.mos("nmos", cascode_height, 0.5, 6, x, Y_C, "F2", "G", "CG2", "top", rails)
    x += cascode_width + UNIT_GAP

# Park switches at the ends of the cascode row
rails = tracks(Y_C, VSS=[0], XP=[2], T=[2], O1=[CASCODE_TRACKS["O1"]], G=[CASCODE_TRACKS["G"]], XN=[4])
for x, width, drain in ((-17.0, 0.5, "O1"), (-19.0, 0.3, "XP"), (16.0, 0.5, "G"), (18.0, 0.3, "XN"), (20.0, 0.5, "T")):
    part = "left" if x < 0 else "right"
    core.mos("nmos", width, 0.13, 1, x, Y_C, "VSS", drain, "PD", "bottom", rails, groups={"VSS": part, "PD": part})
for side, part in ((-1, "left"), (1, "right")):
    core.tap("ptap1", side * X_VSS - 0.5, Y_C, 1.0, 3.0, "VSS", rails["VSS"], group=part)

# Substrate ties above and below the NMOS
core.tap("ptap1", -X_VSS - 0.5, 0.0, 2 * X_VSS + 1.0, 1.0, "VSS", [0.5], xs=[-X_VSS, X_VSS])
core.tap("ptap1", -X_VSS - 0.5, Y_TIE, 2 * X_VSS + 1.0, 1.0, "VSS", [Y_TIE + 0.5], xs=[-X_VSS, X_VSS])

# Lower composite devices interdigitated in the well on T
lower_width = 4 * 0.58 + 0.3
rails = tracks(Y_L, T=[0, 6], XP=[2], XN=[4])
x = -(12 * lower_width + 11 * UNIT_GAP) / 2
for device in "ABBAABBAABBA":
    if device == "A":
        core.mos("pmos", 5, 0.2, 4, x, Y_L, "T", "XP", "INP", "bottom", rails)
    else:
        core.mos("pmos", 5, 0.2, 4, x, Y_L, "T", "XN", "INN", "top", rails)
    x += lower_width + UNIT_GAP
lower_edge = x - UNIT_GAP
core.box("psd", -lower_edge - 0.18, Y_L - 0.3, lower_edge + 0.18, Y_L + 5.3)
for side in (-1, 1):
    tap_x = side * (lower_edge + 0.6 + 0.5) - 0.5
    core.tap("ntap1", tap_x, Y_L, 1.0, 5.0, "T", rails["T"])
well_t = lower_edge + 1.6 + 0.31
core.box("nwell", -well_t, Y_L - 0.31, well_t, Y_L + 5.31)

# Upper composite devices, each split over two wells placed crosswise about the centre
upper_width = 12 * 0.58 + 0.3
for y, left, right, gate_side in ((Y_UB, "N", "P", "top"), (Y_UA, "P", "N", "bottom")):
    for side, device in ((-1, left), (1, right)):
        source, drain, gate = ("XP", "F1", "INP") if device == "P" else ("XN", "F2", "INN")
        rails = tracks(y, **{source: [1], drain: [5]})
        x = 1.61 if side > 0 else -1.61 - upper_width
        core.mos("pmos", 5, 0.2, 12, x, y, source, drain, gate, gate_side, rails)
        tap_x = 9.47 if side > 0 else -10.47
        core.tap("ntap1", tap_x, y, 1.0, 5.0, source, rails[source])
        core.box("nwell", side * 1.3, y - 0.31, side * 10.78, y + 5.31)

# Tail in two halves flanking the pair
rails = tracks(Y_L, T=[0, 6], VDD=[2, 4])
tail_width = 5 * 0.88 + 0.3
for side in (-1, 1):
    x = 22.85 if side > 0 else -22.85 - tail_width
    part = "left" if side < 0 else "right"
    core.mos("pmos", 4, 0.5, 5, x, Y_L, "VDD", "T", "VBP", "top", rails, groups={"VDD": part})
    core.tap("ntap1", side * X_VDD - 0.5, Y_L, 1.0, 4.0, "VDD", rails["VDD"], group=part)
    core.box("nwell", side * 22.54, Y_L - 0.31, side * 29.46, Y_L + 4.31)

# Mirror and its cascodes, ABBA in two-finger units with dummies, in one well on VDD
mirror_height = 5
mirror_width = 2 * 0.88 + 0.3
end_width = 0.88 + 0.3
order = "ABBA"
span = 4 * mirror_width + 2 * end_width + 5 * UNIT_GAP
for y, kind in ((Y_CP, "cascode"), (Y_MP, "mirror")):
    if kind == "cascode":
        rails = tracks(y, M1=[0], VDD=[1], M2=[2], O1=[4], G=[6])
    else:
        rails = tracks(y, VDD=[0], M1=[2], M2=[4])
    x = -span / 2
    core.mos("pmos", mirror_height, 0.5, 1, x, y, "VDD", "VDD", "VDD", "bottom", rails, dummy=True)
    x += end_width + UNIT_GAP
    for device in order:
        if kind == "cascode":
            source, drain, gate = ("M1", "O1", "VCASP") if device == "A" else ("M2", "G", "VCASP")
        else:
            source, drain, gate = ("VDD", "M1", "G") if device == "A" else ("VDD", "M2", "G")
        core.mos("pmos", mirror_height, 0.5, 2, x, y, source, drain, gate, "bottom", rails)
        x += mirror_width + UNIT_GAP
    core.mos("pmos", mirror_height, 0.5, 1, x, y, "VDD", "VDD", "VDD", "bottom", rails, dummy=True)
    core.box("psd", -span / 2 - 0.18, y - 0.3, span / 2 + 0.18, y + mirror_height + 0.3)
    for side in (-1, 1):
        core.via1("VDD", side * (span / 2 + 1.1), rails["VDD"][0])

# Share one tap column between both mirror rows, since nBuLay pieces must stay 1.5 um apart
for side in (-1, 1):
    core.pcell("ntap1", {"w": "1.000u", "l": f"{Y_MP + mirror_height - Y_CP:.3f}u"}, side * (span / 2 + 1.1) - 0.5, Y_CP)
core.box("nwell", -(span / 2 + 1.91), Y_CP - 0.31, span / 2 + 1.91, Y_MP + mirror_height + 0.31)


# Risers between rows
core.riser("XP", -2.5, [at(Y_UA, 1), at(Y_L, 2)])
core.riser("XP", 2.5, [at(Y_UB, 1), at(Y_L, 2)])
core.riser("XP", -18.34, [at(Y_L, 2), at(Y_C, 2)])
core.riser("XN", 5.5, [at(Y_UA, 1), at(Y_L, 4)])
core.riser("XN", -5.5, [at(Y_UB, 1), at(Y_L, 4)])
core.riser("XN", 18.66, [at(Y_L, 4), at(Y_C, 4)])
core.riser("T", 20.66, [at(Y_L, 0), at(Y_C, 2)])
core.riser("INP", -3.5, [Y_UA - 0.48, Y_L - 0.48])
core.riser("INP", 3.5, [Y_UB + 5.48, Y_L - 0.48])
core.riser("INN", 6.5, [Y_UA - 0.48, Y_L + 5.48])
core.riser("INN", -6.5, [Y_UB + 5.48, Y_L + 5.48])
core.riser("F1", -4.5, [at(Y_UA, 5), at(Y_C, CASCODE_TRACKS["F1"]), at(Y_S2, 3), at(Y_S1, 3)])
core.riser("F1", 4.5, [at(Y_UB, 5), at(Y_S2, 3), at(Y_S1, 3)])
core.riser("F2", 7.5, [at(Y_UA, 5), at(Y_C, CASCODE_TRACKS["F2"]), at(Y_S2, 6), at(Y_S1, 6)])
core.riser("F2", -7.5, [at(Y_UB, 5), at(Y_S2, 6), at(Y_S1, 6)])
core.riser("O1", -8.5, [at(Y_C, CASCODE_TRACKS["O1"]), at(Y_CP, 4)])
core.riser("G", 8.5, [at(Y_C, CASCODE_TRACKS["G"]), at(Y_CP, 6), Y_MP - 0.48])
core.riser("M1", -1.0, [at(Y_CP, 0), at(Y_MP, 2)])
core.riser("M2", 1.0, [at(Y_CP, 2), at(Y_MP, 4)])
core.riser("VBN", -22.0, [Y_S1 - 0.48, Y_S2 - 0.48])
core.riser("VBN", 22.0, [Y_S1 - 0.48, Y_S2 - 0.48])
core.riser("PD", -20.0, [(Y_C - 0.48, "left"), Y_PD])
core.riser("PD", 21.5, [(Y_C - 0.48, "right"), Y_PD])
for side, part in ((-1, "left"), (1, "right")):
    core.riser("VSS", side * X_VSS, [0.5, at(Y_S1, 0), at(Y_S1, 8), at(Y_S2, 0), at(Y_S2, 8), (at(Y_C, 0), part), Y_TIE + 0.5])
    core.riser("VDD", side * X_VDD, [(at(Y_L, 2), part), (at(Y_L, 4), part), at(Y_CP, 1), at(Y_MP, 0)])

# Port labels in the top cell
for layer, net, x, y in (
    ("m3", "VDD", X_VDD, 40.0), ("m3", "VSS", -X_VSS, 10.0),
    ("m3", "INP", -3.5, 34.0), ("m3", "INN", -6.5, 31.0),
    ("m3", "O1", -8.5, 30.0), ("m3", "F1", -4.5, 20.0), ("m3", "F2", 7.5, 20.0),
):
    core.label(layer, net, x, y)
for net, y in (("VBP", Y_L + 4.48), ("VCASP", Y_CP - 0.48), ("VBN", Y_S1 - 0.48), ("CG1", Y_C - 0.48),
               ("CG2", Y_C + cascode_height + 0.48), ("PD", Y_PD)):
    core.label_track(net, y)

core.write(OUTPUT)

# bg_core layout: the Brokaw core of witness-therm drawn from the kit's KLayout PCells.
#
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bg_core.py
#       [-rd out=build/gds/bg_core.gds]
#
# Floorplan (x to the right, y up; um):
#   - the HBT block on the left: rows of npn13G2 that abut (their p+ rings shared), all in one
#     orientation, every row centred on one vertical centre line. In the middle, Q1 (16 x Nx=1)
#     and Q2 (32 x Nx=4) in eight rows of Q2 Q1 Q2 Q2 Q1 Q2 (A) and Q1 Q2 Q2 Q2 Q2 Q1 (B),
#     ordered A B A B B A B A: each row is its own mirror image in x and the rows' order its own
#     in y, so both sets have their centroid at the array's centre. A row of dummies lies above
#     and below the eight, and a dummy at each row's ends. The sets that must track the pair
#     (the collector-substrate balance devices on c1 and on tt, the leakage replica sets B and
#     A, in that order outward) are each split in two equal halves, one below and one above the
#     Q array, the upper half the mirror image of the lower about the array's middle: their
#     centroids meet the pair's. M5a lies below the lowest row. Units: Q2 and the balance
#     devices Nx=4, the replicas Nx=8, Q1 Nx=1 (design note 73). The script prints each set's
#     centroid offset from the pair's.
#   - two groups of vertical Metal2 spines to the right of it, one a net: group A gathers the
#     HBT rows' nets, group B the resistor string's; Metal3 straps above the rows join a net's two
#     spines. The ports are labelled on the spines.
#   - the resistor string on the right: 101 equal rhigh units (w 0.5 um, l 61 um: RD 10, RP 32,
#     RT1 50, RT2 8, RT3 1) and two short trim units, 18.6 um in RT1 and 39.8 um in RT2, that
#     centre the trips between whole units (a whole unit moves the 105 C crossing by about 2.4 C
#     and the 85 C one by 2.2 C), in two rows of 52 and 51 slots with a dummy at each end. RD,
#     RP, RT1 and RT2 are split over both rows in blocks placed mirror-wise about the rows'
#     centre column (RD in the middle, the trim units beside it), so that their centroids
#     coincide to within a slot: a gradient moves their ratios, which set VREF and the trips, by
#     its second order only. The script prints each segment's centroid offset. The units of a
#     block are joined in series by Metal1 straps at alternate ends; a trim unit is a block of
#     its own. Blocks are joined through Metal2 stubs and Metal3 tracks in the channels above,
#     between and below the rows.
#   - a p+ guard ring round the whole, tied to vss.
#
# Wiring: Metal1 is the devices' own and the straps; Metal2 runs vertically (stubs, spines);
# Metal3 horizontally (tracks). The script draws this one cell; it is no router.
import os
import pya

OUT = globals().get("out", "build/gds/bg_core.gds")

ly = pya.Layout()
ly.technology_name = "sg13g2"
top = ly.create_cell("bg_core")
lib = pya.Library.library_by_name("SG13_dev")
if lib is None:
    raise SystemExit("bg_core.py: the kit's PCell library SG13_dev is not loaded (set KLAYOUT_PATH)")
lib.layout().pcell_names()     # makes KLayout load the library's PCells


def um(x):
    return int(round(x * 1000))


def layer(num, dt=0):
    return ly.layer(num, dt)


ACTIV, PSD, CONT, M1, M2, M3, V1, V2 = (layer(1), layer(14), layer(6), layer(8), layer(10),
                                         layer(30), layer(19), layer(29))
M2_TXT = layer(10, 25)              # Metal2 text: the port labels


def box(lay, x1, y1, x2, y2):
    top.shapes(lay).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def via1(x, y):
    """A Via1 centred at (x, y) with its Metal1 and Metal2 landings."""
    box(V1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(M1, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(M2, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def via2(x, y):
    box(V2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(M2, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(M3, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def vwire(x, y1, y2, w=0.3):
    """A vertical Metal2 wire."""
    box(M2, x - w / 2, y1, x + w / 2, y2)


def hwire(y, x1, x2, w=0.3):
    """A horizontal Metal3 wire."""
    box(M3, x1, y - w / 2, x2, y + w / 2)


_cells = {}


def pcell(name, **params):
    """One PCell variant a parameter set, made once (the kit's PCells are made one at a time)."""
    key = (name, tuple(sorted(params.items())))
    if key not in _cells:
        cell = ly.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"bg_core.py: PCell {name} {params} not made")
        _cells[key] = cell
    return _cells[key]


def place(cell, x, y):
    return top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(um(x), um(y))))


# ---------------------------------------------------------------- the HBT block
# npn13G2's origin is its first emitter's centre; its box runs from -3.35 to 3.35 + 1.85 (Nx - 1)
# in x and from -3.33 to 3.78 in y, so abutting devices share their p+ ring.
ROW_PITCH = 7.11
C_BAR = {1: (1.01, 1.25)}          # the collector bar (Metal1) of Nx = 1; wider ones 1.02 to 1.46
B_VIA_Y = -1.145                    # the base bar runs from -1.26 to -1.02 at every Nx
# Track heights in a row, from the devices' origin: collectors above, emitters over the emitter
# strip (Metal2, -0.785 to 0.77), bases below.
C_TRACKS = (1.9, 2.45, 3.0)
E_TRACKS = (-0.55, 0.55)
B_TRACKS = (-1.9, -2.45)


def npn_width(nx):
    return 6.7 + 1.85 * (nx - 1)


# Each device's role: which net its collector, base and emitter go to, on which track.
#   q1, q2: Q1 and Q2.  dum: a dummy, C, B and E shorted to vss.
#   bal: collector-substrate balance (C on the row's net, B and E on vss).
#   rep: leakage replica (C on vdd, B and E on the row's net).
# In the Q rows vss runs between the two collectors' tracks, and the emitters' tracks lie
# 0.8 um apart: the extracted c1-c2 and e-e2 coupling stays small (design note 74).
Q_NETS = {"c1": ("c", 0), "vss": ("c", 1), "c2": ("c", 2), "e": ("e", 0), "e2": ("e", 1), "vb": ("b", 0)}
Q_ROW_A = [(1, "dum"), (4, "q2"), (1, "q1"), (4, "q2"), (4, "q2"), (1, "q1"), (4, "q2"), (1, "dum")]
Q_ROW_B = [(1, "dum"), (1, "q1"), (4, "q2"), (4, "q2"), (4, "q2"), (4, "q2"), (1, "q1"), (1, "dum")]
DUM_ROW = [(nx, "dum") for nx, _ in Q_ROW_A]
Q_ARRAY = [("dum_lo", DUM_ROW, {"vss": ("c", 2)})]
Q_ARRAY += [(f"q_{i + 1}", Q_ROW_A if k == "A" else Q_ROW_B, Q_NETS) for i, k in enumerate("ABABBABA")]
Q_ARRAY += [("dum_hi", DUM_ROW, {"vss": ("c", 2)})]
# The copies' rows on one side of the Q array, from the array outward: (set, Nx, devices a row,
# {net: (level, track)}). The other side holds the same rows in the same order outward. Each
# set's two halves are equal (c1 13 + 13, tt 16 + 16, B and A 9 + 9), every row a run of one
# set's units, so that its centroid falls on the centre line; the rows' lengths keep the block
# about as wide as a row of five Nx=8 (98 um).
BAL_C1 = {"c1": ("c", 0), "vss": ("e", 0)}
BAL_TT = {"tt": ("c", 0), "vss": ("e", 0)}
REP_A = {"vdd": ("c", 0), "ra": ("e", 0)}
REP_B = {"vdd": ("c", 0), "rb": ("e", 0)}
SIDE = [
    ("bal_c1", 4, [7, 6], BAL_C1),
    ("bal_tt", 4, [8, 8], BAL_TT),
    ("rep_b", 8, [4, 5], REP_B),        # 4 first: a row of 5 Nx=8 beside one of 8 Nx=4 would
    ("rep_a", 8, [5, 4], REP_A),        # leave their p+ rings' ends 0.125 um apart
]
SIDE_ROWS = [(f"{name}_{i + 1}", [(nx, "bal" if name.startswith("bal") else "rep")] * n, nets)
             for name, nx, counts, nets in SIDE for i, n in enumerate(counts)]
# (name, [(Nx, role)], {net: (level, track)})  -- bottom to top: the lower half outermost
# first, the Q array, the upper half innermost first.
ROWS = ([(f"{n}_lo", d, nets) for n, d, nets in reversed(SIDE_ROWS)] + Q_ARRAY
        + [(f"{n}_hi", d, nets) for n, d, nets in SIDE_ROWS])
ROW_NET = {"bal_c1": "c1", "bal_tt": "tt", "rep_a": "ra", "rep_b": "rb"}
SET_NAME = {"q1": "Q1", "q2": "Q2", "c1": "balance c1", "tt": "balance tt",
            "ra": "replica A", "rb": "replica B"}

GROUP_A = ["vdd", "ra", "rb", "c1", "vss", "c2", "tt", "e", "vb", "e2"]
GROUP_B = ["e", "vss", "e2", "tt", "t105", "t85"]
taps = {"A": [], "B": []}   # (net, y, x of the track's far end): each track runs to its spine
centres = {}                # set name: [(x, y)], the centres of its devices' boxes (um)


def track_y(oy, level, index):
    return oy + {"c": C_TRACKS, "e": E_TRACKS, "b": B_TRACKS}[level][index]


def draw_npn(nx, role, ox, oy, nets, row_net):
    """Place one npn13G2 with its origin at (ox, oy) and wire its pins to the row's tracks."""
    inst = place(pcell("npn13G2", Nx=nx), ox, oy)
    if role != "dum":
        c = inst.dbbox().center()
        centres.setdefault(SET_NAME[role if role in ("q1", "q2") else row_net], []).append((c.x, c.y))
    c_lo, c_hi = C_BAR.get(nx, (1.02, 1.46))
    c_via = oy + (c_lo + c_hi) / 2
    b_via = oy + B_VIA_Y
    via1(ox, c_via)
    via1(ox, b_via)
    if role == "dum":
        # collector, base and emitter on one Metal2 strip, taken to the vss track
        y_top = track_y(oy, *nets["vss"])
        vwire(ox, b_via - 0.15, y_top + 0.15)
        via2(ox, y_top)
        return
    c_net = {"q1": "c1", "q2": "c2", "bal": row_net, "rep": "vdd"}[role]
    y_c = track_y(oy, *nets[c_net])
    vwire(ox, c_via - 0.15, y_c + 0.15)
    via2(ox, y_c)
    if role in ("q1", "q2"):
        y_b = track_y(oy, *nets["vb"])
        vwire(ox, y_b - 0.15, b_via + 0.15)
        via2(ox, y_b)
        e_net = "e" if role == "q1" else "e2"
    else:
        # base and emitter tied: the base via's Metal2 runs up onto the emitter strip
        vwire(ox, b_via - 0.15, oy - 0.6)
        e_net = "vss" if role == "bal" else row_net
    via2(ox, track_y(oy, *nets[e_net]))


# ---- M5a (sg13_hv_pmos, w 0.67 um, l 40 um; source ra, drain rb, gate and well vdd) below the
# HBT rows. Its well is tied every 10 um along the channel (latch-up: no p+ in the well more than
# 20 um from a tie) by 1 um ntap1 cells on one Metal1 strip, and at its right end; its three
# tracks run under the rows.
GUARD = 0.8                 # guard ring width (p+ Activ, contacts, Metal1)
M5A_X, M5A_Y = 5.0, 5.6
place(pcell("pmosHV", w="0.67u", l="40u"), M5A_X, M5A_Y)
TIE = pcell("ntap1", w="1u", l="1u")
TIE_Y = M5A_Y - 1.7                                   # the ties' bottom edge, below the channel
TIES_X = [M5A_X + d for d in (4.5, 14.5, 24.5, 34.5)]
NTAP_X = M5A_X + 41.4
for x in TIES_X:
    place(TIE, x, TIE_Y)
place(TIE, NTAP_X, TIE_Y)
box(M1, TIES_X[0] + 0.08, TIE_Y + 0.03, NTAP_X + 0.92, TIE_Y + 0.97)
WELL = (M5A_X - 0.62, TIE_Y - 0.62, NTAP_X + 1.62, M5A_Y + 1.29)
box(layer(31), *WELL)                                 # one well, 0.62 um round every tie
box(layer(44), *WELL)                                 # thick oxide over the same
Y_RA, Y_RB, Y_VDD_LO = M5A_Y - 2.9, M5A_Y - 3.45, M5A_Y + 2.6
via1(M5A_X + 0.15, M5A_Y + 0.335)                     # source, ra
vwire(M5A_X + 0.15, Y_RA - 0.15, M5A_Y + 0.485)
via2(M5A_X + 0.15, Y_RA)
via1(M5A_X + 40.53, M5A_Y + 0.335)                    # drain, rb
vwire(M5A_X + 40.53, Y_RB - 0.15, M5A_Y + 0.485)
via2(M5A_X + 40.53, Y_RB)
# gate contact on a poly tab above the channel's middle (0.14 um or more from the active)
GX = M5A_X + 20.19
box(layer(5), GX - 0.15, M5A_Y + 0.85, GX + 0.15, M5A_Y + 1.4)
box(CONT, GX - 0.08, M5A_Y + 1.12, GX + 0.08, M5A_Y + 1.28)
box(M1, GX - 0.15, M5A_Y + 1.05, GX + 0.15, M5A_Y + 2.0)
via1(GX, M5A_Y + 1.85)
vwire(GX, M5A_Y + 1.7, Y_VDD_LO + 0.15)
via2(GX, Y_VDD_LO)
via1(NTAP_X + 0.5, TIE_Y + 0.5)                       # the ties' strip, up to vdd
vwire(NTAP_X + 0.5, TIE_Y + 0.35, Y_VDD_LO + 0.15)
via2(NTAP_X + 0.5, Y_VDD_LO)
for net, y in (("ra", Y_RA), ("rb", Y_RB), ("vdd", Y_VDD_LO)):
    taps["A"].append((net, y, M5A_X - 0.5))

# ---- the HBT rows, each centred on the block's centre line; a row's tracks start at its own
# left end and run right to the spines.
HBT_X0 = GUARD + 2.0        # the widest rows' left edge
HBT_Y0 = 10.0               # the lowest row's bottom edge


def row_width(devices):
    return sum(npn_width(nx) for nx, _ in devices)


HBT_W = max(row_width(d) for _, d, _ in ROWS)
HBT_XC = HBT_X0 + HBT_W / 2                 # the centre line, through the Q array's centre
for r, (name, devices, nets) in enumerate(ROWS):
    oy = HBT_Y0 + r * ROW_PITCH + 3.33
    row_net = ROW_NET.get("_".join(name.split("_")[:2]))
    x0 = HBT_XC - row_width(devices) / 2
    if abs(x0 * 200 - round(x0 * 200)) > 1e-6:
        raise SystemExit(f"bg_core.py: row {name} starts off the 5 nm grid, at {x0} um")
    x = x0
    for nx, role in devices:
        draw_npn(nx, role, x + 3.35, oy, nets, row_net)
        x += npn_width(nx)
    for net, (level, index) in nets.items():
        taps["A"].append((net, track_y(oy, level, index), x0 + 0.5))
HBT_RIGHT = HBT_X0 + HBT_W
HBT_TOP = HBT_Y0 + len(ROWS) * ROW_PITCH

# ---------------------------------------------------------------- the resistor string
UNIT_L = 61.0               # um of rhigh a unit; RD = 10 units, RP 32, RT1 50, RT2 8, RT3 1
# The trim units, one a segment, shorter than a unit: they centre the trips between whole units
# (one whole unit moves the 105 C crossing by about 2.4 C, the 85 C one by 2.2 C). RT1's puts
# the 105 C crossing at 105.13 C, RT2's the 85 C one at 85.13 C (typical, schematic).
TRIM_L = {"RT1t": 18.6, "RT2t": 39.8}
PITCH = 1.4                 # slot pitch: SalBlock (0.9 um wide) 0.42 um apart, plus margin
TRACK = 0.7                 # channel track pitch (Metal3 0.3 um wide, 0.4 um apart)
SPINE = 2.0                 # spine pitch (Metal2 0.4 um wide, 1.6 um apart: little coupling)
X_A0 = HBT_RIGHT + 2.0
X_B0 = X_A0 + len(GROUP_A) * SPINE + 1.0
X_R0 = X_B0 + len(GROUP_B) * SPINE + 2.0
spine_x = {("A", n): X_A0 + i * SPINE for i, n in enumerate(GROUP_A)}
spine_x.update({("B", n): X_B0 + i * SPINE for i, n in enumerate(GROUP_B)})

# Slots, left to right. Each block: (name, first slot, units, side of its leftmost unit's free
# pad: 't' or 'b'). In a block the units are in series, so with an even count both free pads
# are on that side, with an odd count the rightmost is on the other; a trim unit is a block of
# one, its L the pad on its side, its R the other. About the centre column, slot 26, each row
# holds RD (5) in the middle, then RT2 (2 and 2), RP (8 and 8) and RT1 outward, mirror-wise,
# with these exceptions: row T holds the trim units beside RD (RT1's left, RT2's right), row B
# RT3 at its right end (it sets no ratio: it only keeps M6's drain off the tap), and RT1 has 12
# units left and 13 right in row T, 13 and 12 in row B. So each segment has half its units in
# each row; RT1's whole units' offsets from the centre sum to one unit right, 61 um x slot,
# which its trim unit, 3 slots left (55.8 um x slot), all but cancels, and RT2's trim unit
# puts RT2's centroid 0.23 slot right. A trim unit stands on the middle channel's side of its
# row.
CENTRE = 26
ROW_T = [("RT1a", 1, 12, "b"), ("RPa", 13, 8, "b"), ("RT2a", 21, 2, "b"), ("RT1t", 23, 1, "t"),
         ("RDa", 24, 5, "b"), ("RT2t", 29, 1, "b"), ("RT2b", 30, 2, "b"), ("RPb", 32, 8, "b"),
         ("RT1b", 40, 13, "b")]
ROW_B = [("RT1c", 1, 13, "b"), ("RPc", 14, 8, "t"), ("RT2c", 22, 2, "t"), ("RDb", 24, 5, "b"),
         ("RT2d", 29, 2, "t"), ("RPd", 31, 8, "t"), ("RT1d", 39, 12, "t"), ("RT3", 51, 1, "t")]
DUMMIES = {"T": [0, 53], "B": [0, 52]}
# The string's nets, as block ends (L: the leftmost unit's free pad, R: the rightmost's).
STRING = {
    "vss": ["RPa.L"],
    "rp1": ["RPa.R", "RPc.L"], "rp2": ["RPc.R", "RPd.L"], "rp3": ["RPd.R", "RPb.R"],
    "e": ["RPb.L", "RDb.L", "RT1c.L"],
    "rd1": ["RDb.R", "RDa.L"],
    "e2": ["RDa.R"],
    "rt1_1": ["RT1c.R", "RT1d.L"], "rt1_2": ["RT1d.R", "RT1a.R"], "rt1_3": ["RT1a.L", "RT1b.L"],
    "rt1_4": ["RT1b.R", "RT1t.L"],
    "t105": ["RT1t.R", "RT2a.L"],
    "rt2_1": ["RT2a.R", "RT2c.L"], "rt2_2": ["RT2c.R", "RT2d.L"], "rt2_3": ["RT2d.R", "RT2b.L"],
    "rt2_4": ["RT2b.R", "RT2t.L"],
    "t85": ["RT2t.R", "RT3.L"],
    "tt": ["RT3.R"],
}
# Channel tracks, bottom to top in each channel (C2 below row B, C1 between, C0 above row T).
CHANNELS = {
    "C2": ["vss", "e", "tt"],
    "C1": ["rt1_3", "rt1_2", "rt1_1", "vss", "rp1", "rp2", "rp3", "e", "rd1",
           "t105", "rt2_1", "rt2_2", "rt2_3", "rt2_4", "t85"],
    "C0": ["e2", "rt1_4", "t85", "vss"],
}
CH_C2 = HBT_Y0 + 0.3
Y_B = CH_C2 + len(CHANNELS["C2"]) * TRACK + 1.4         # row B's poly starts here
CH_C1 = Y_B + UNIT_L + 1.3
Y_T = CH_C1 + len(CHANNELS["C1"]) * TRACK + 1.1
CH_C0 = Y_T + UNIT_L + 1.3
R_TOP = CH_C0 + len(CHANNELS["C0"]) * TRACK
row_y = {"T": Y_T, "B": Y_B}


def slot_x(s):
    return X_R0 + 0.2 + s * PITCH


def channel_of(row, side):
    return {("T", "t"): "C0", ("T", "b"): "C1", ("B", "t"): "C1", ("B", "b"): "C2"}[(row, side)]


def ch_y(channel, net):
    base = {"C2": CH_C2, "C1": CH_C1, "C0": CH_C0}[channel]
    return base + CHANNELS[channel].index(net) * TRACK


def unit_y(row, length):
    """A unit's poly starts here: a short unit stands on the middle channel's side of its row,
    so that its far pad's stub runs up (row T) or down (row B) its own empty slot."""
    return row_y[row] if row == "T" else row_y[row] + UNIT_L - length


def pad_y(row, side, length=UNIT_L):
    return unit_y(row, length) + (length + 0.28 if side == "t" else -0.28)


blocks = {}
units = {}                  # segment: [(slot, y of the unit's centre, length)]
for row, blist in (("T", ROW_T), ("B", ROW_B)):
    for name, first, count, side in blist:
        other = "t" if side == "b" else "b"
        length = TRIM_L.get(name, UNIT_L)
        if name in TRIM_L and count != 1:
            raise SystemExit(f"bg_core.py: trim block {name} holds {count} units")
        blocks[name] = {"row": row, "length": length, "L": (first, side),
                        "R": (first + count - 1, side if count % 2 == 0 else other)}
        for k in range(count):
            y0 = unit_y(row, length)
            place(pcell("rhigh", w="0.5u", l=f"{length:g}u"), slot_x(first + k), y0)
            units.setdefault(name.rstrip("abcdt"), []).append(     # RT1a, RT1t: RT1
                (first + k, y0 + length / 2, length))
        for k in range(count - 1):          # straps, alternating ends
            strap_side = other if k % 2 == 0 else side
            y = pad_y(row, strap_side)
            box(M1, slot_x(first + k) + 0.02, y - 0.13, slot_x(first + k + 1) + 0.48, y + 0.13)
    for s in DUMMIES[row]:
        place(pcell("rhigh", w="0.5u", l=f"{UNIT_L:g}u"), slot_x(s), row_y[row])


def stub(row, slot, side, y_track, length=UNIT_L):
    """From a unit's pad to a channel track: Via1, a Metal2 stub, Via2. Row B's stubs into the
    middle channel jog 0.7 um to the right, clear of row T's stubs above the same slot."""
    x, y = slot_x(slot) + 0.25, pad_y(row, side, length)
    via1(x, y)
    if row == "B" and side == "t":
        box(M2, x - 0.15, y - 0.15, x + 0.85, y + 0.15)
        x += 0.7
    vwire(x, min(y, y_track) - 0.15, max(y, y_track) + 0.15)
    via2(x, y_track)
    return x


for net, ends in STRING.items():
    reach = {}
    for end in ends:
        name, which = end.split(".")
        b = blocks[name]
        slot, side = b[which]
        channel = channel_of(b["row"], side)
        x = stub(b["row"], slot, side, ch_y(channel, net), b["length"])
        reach.setdefault(channel, []).append(x)
    if net not in GROUP_B and len(reach) != 1:
        raise SystemExit(f"bg_core.py: inner net {net} has ends in channels {sorted(reach)}")
    for channel, xs in reach.items():
        y = ch_y(channel, net)
        x_lo = spine_x[("B", net)] if net in GROUP_B else min(xs)
        hwire(y, x_lo - 0.15, max(xs) + 0.15)
        if net in GROUP_B:
            taps["B"].append((net, y, None))

# dummies: both pads on one Metal2 strip, taken to the vss track of the outer channel
for row, slots in DUMMIES.items():
    side = "t" if row == "T" else "b"
    channel = channel_of(row, side)
    y_track = ch_y(channel, "vss")
    xs = []
    for s in slots:
        x = slot_x(s) + 0.25
        via1(x, pad_y(row, "t"))
        via1(x, pad_y(row, "b"))
        vwire(x, pad_y(row, "b") - 0.15, pad_y(row, "t") + 0.15)
        vwire(x, min(pad_y(row, side), y_track) - 0.15, max(pad_y(row, side), y_track) + 0.15)
        via2(x, y_track)
        xs.append(x)
    hwire(y_track, spine_x[("B", "vss")] - 0.15, max(xs) + 0.15)
    taps["B"].append(("vss", y_track, None))
X_R1 = slot_x(max(s for slots in DUMMIES.values() for s in slots)) + 0.7 + 1.5

# ---------------------------------------------------------------- spines, straps, ports
SHARED = [n for n in GROUP_A if n in GROUP_B]
Y_CONN = max(HBT_TOP, R_TOP) + 1.2
conn_y = {n: Y_CONN + i * 0.6 for i, n in enumerate(SHARED)}
for group, nets in (("A", GROUP_A), ("B", GROUP_B)):
    for net in nets:
        x = spine_x[(group, net)]
        ys = [y for n, y, _ in taps[group] if n == net]
        if not ys:
            raise SystemExit(f"bg_core.py: spine {group}/{net} has no track")
        for n, y, x_far in taps[group]:
            if n == net:
                via2(x, y)
                if x_far is not None:
                    hwire(y, x_far, x + 0.15)
        lo, hi = min(ys) - 0.5, max(ys) + 0.5
        if net in conn_y:
            hi = conn_y[net] + 0.15
        if net == "vss":
            lo = GUARD / 2 - 0.15       # down to the guard ring
            via1(x, GUARD / 2)
        vwire(x, lo, hi, w=0.4)
for net, y in conn_y.items():
    via2(spine_x[("A", net)], y)
    via2(spine_x[("B", net)], y)
    hwire(y, spine_x[("A", net)] - 0.15, spine_x[("B", net)] + 0.15)

# Ports (and e2, which benches probe) labelled on their spines' Metal2.
PORTS = ["c1", "c2", "vb", "e", "tt", "t85", "t105", "ra", "rb", "vdd", "vss", "e2"]
for net in PORTS:
    group = "A" if ("A", net) in spine_x else "B"
    ys = [y for n, y, _ in taps[group] if n == net]
    y = (min(ys) + max(ys)) / 2 if net != "vss" else ys[0]
    top.shapes(M2_TXT).insert(pya.Text(net, pya.Trans(um(spine_x[(group, net)]), um(y))))

# ---------------------------------------------------------------- guard ring
W = X_R1 + GUARD
H = Y_CONN + len(SHARED) * 0.6 + 1.5 + GUARD
for x1, y1, x2, y2 in ((0, 0, W, GUARD), (0, H - GUARD, W, H), (0, 0, GUARD, H), (W - GUARD, 0, W, H)):
    box(ACTIV, x1, y1, x2, y2)
    box(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    box(M1, x1, y1, x2, y2)
c = GUARD / 2
n_x = int((W - 2 * GUARD - 0.4) / 0.36)
for i in range(n_x):
    x = GUARD + 0.2 + i * 0.36 + 0.08
    for y in (c, H - c):
        box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
n_y = int((H - 0.4) / 0.36)
for i in range(n_y):
    y = 0.2 + i * 0.36 + 0.08
    for x in (c, W - c):
        box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
print(f"bg_core.py: {OUT}, {W:.2f} x {H:.2f} um = {W * H:.0f} um^2")


def centroid(points):
    return sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points)


def off(a, b):
    return round(a - b, 4) + 0.0        # to 0.1 nm, and no "-0.000"


# Each set's centroid (the mean of its devices' box centres) from the pair's (Q1 and Q2
# together): under a linear gradient a set departs from the pair by the gradient times this
# offset, which the row pitch puts to scale.
px, py = centroid(centres["Q1"] + centres["Q2"])
print(f"bg_core.py: centroids from the pair's at ({px:.3f}, {py:.3f}) um, row pitch {ROW_PITCH} um:")
for name in ("Q1", "Q2", "balance c1", "balance tt", "replica A", "replica B"):
    cx, cy = centroid(centres[name])
    print(f"  {name:<11} {len(centres[name]):3d} devices  dx {off(cx, px):+7.3f}  dy {off(cy, py):+7.3f} um")
(q1x, q1y), (q2x, q2y) = centroid(centres["Q1"]), centroid(centres["Q2"])
print(f"  Q1 from Q2               dx {off(q1x, q2x):+7.3f}  dy {off(q1y, q2y):+7.3f} um")

# Each segment's centroid (its units' centres weighted by their lengths) from the string's
# centre (the centre column, midway between the rows' centre lines), in slots across and um up:
# a linear gradient moves the ratios of the segments by its product with their offsets.
sc_y = (Y_B + Y_T + UNIT_L) / 2
print(f"bg_core.py: string centroids from slot {CENTRE} and y {sc_y:.3f} um, slot pitch {PITCH} um:")
for name in ("RD", "RP", "RT1", "RT2", "RT3"):
    length = sum(l for _, _, l in units[name])
    sx = sum(s * l for s, _, l in units[name]) / length
    sy = sum(y * l for _, y, l in units[name]) / length
    print(f"  {name:<4} {len(units[name]):3d} slots {length:7.1f} um  "
          f"dx {off(sx, CENTRE):+7.3f} slots  dy {off(sy, sc_y):+7.3f} um")

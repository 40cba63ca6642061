#!/usr/bin/env python3
import pathlib

# unit of 400 Ohm at tt (head 115 Ohm plus 0.9 squares of body, 399.7 Ohm in one
# ngspice run of the unit at tt and 27 C) for Rin1 and Rf1, so that 125 and 126 of them set
# Rf1 0.8 % above Rin1; their mismatch is trimmed out, so the kit's 2.85 um poly serves, and
# no narrower, since the trim range has to hold the untrimmed spread
UNIT = "sky130_fd_pr__res_high_po W=2.85 L=2.31"

# long unit of 5.0 kOhm at tt (head 59 Ohm plus 15.2 squares of body), ten in series for
# each of R4a and R4b: 50 kOhm like 125 short units, since R4f/R4a = 2 sets the
# transimpedance. The tester null sets OP1's gain to R4b/R4a, so their ratio is never
# trimmed: 125 short units would carry 125 heads, 19 % of the resistance, whose mismatch
# (6.3 %/sqrt(W) each) dominates and gives a ratio sigma of 0.062 % (0.061 % in 40 draws of
# tt_mm). Ten long units hold 4990 um2 each at the widest 5.73 um, 1.2 % of the resistance in
# heads, and a ratio sigma of 0.043 %, near the 0.041 % that the body alone would give.
LONG_UNIT = "sky130_fd_pr__res_high_po W=5.73 L=87"

# ladder unit R of 200 kOhm, so a fully switched ladder loads s1 far less than Rin1 and Rf1
LADDER = "sky130_fd_pr__res_high_po W=0.35 L=200"

# divider bottom, 14.5 kOhm, sets the ladder drive to 6.4 % of u so that
# the full ladder would add 1.6 % of 1/Rf1 and one step 0.025 %
DIVIDER_BOTTOM = "sky130_fd_pr__res_high_po W=0.35 L=13.66"

# p-well tie of 100 kOhm limits the well diode current when vmid arrives before vdd
TIE = "sky130_fd_pr__res_high_po W=0.35 L=99.5"

# L=0.35 gives the lowest threshold, and 3 kOhm at ss, 1.62 V, 0 C is under 1 % of a 400 kOhm leg
SWITCH = "sky130_fd_pr__nfet_01v8 W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58"
INVERTER_N = "sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"
INVERTER_P = "sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"

# p-well 30 um by 12 um around the thirteen switches, in deep n-well at vdd. Magic does not
# extract the junction of a p-well to its deep n-well (its extraction holds only the
# capacitance), so a netlist with the junction inside could never match the layout. The p-well
# is therefore the port pw, and the junction, well_diode area=360 pj=84 from pw to vdd, is
# placed by ip/mamdera.spice on op1's pw port, since op1 is drawn and extracted too.


# resistor letter, name, units, first and last node, unit
RESISTORS = {
    "A": ("rin1", 125, "in", "s1", UNIT),
    "B": ("rf1", 126, "s1", "u", UNIT),
    "C": ("r4a", 10, "x", "s4", LONG_UNIT),
    "D": ("r4b", 10, "u", "s4", LONG_UNIT),
}

# The long units stand in one row of 20 between two dummies, R4b's D and R4a's C as
# DCCDDCCDDC and its mirror, so that both centroids sit on the row's centre. Each is a chain
# that runs down and up its units from its port at the left to s4 at the right: x enters
# slot 1 and u slot 0 from the left, and the two s4 ends meet between slots 18 and 19.
LONG_ROW = "DCCDDCCDDC" + "DCCDDCCDDC"[::-1]

# The short units stand in a block of 11 rows of 25 inside a ring of dummies, rows of Rf1
# (B) and of Rin1 (A) taking turns from B at the bottom. An A row is 25 units, a B row 21
# units between two dummies at each end, so that 5 A rows make 125 and 6 B rows 126, and the
# row order and each row are symmetric about the block's centre, which holds both
# centroids. Each resistor is a chain that runs along its rows, turning at the row ends, and
# the B chain passes the A rows over the ring's side columns, the A chain the B rows over the
# B rows' end dummies. s1 leaves at the bottom left, in at the top right and u at the top left.
ROWS = 11
COLUMNS = 25
B_MARGIN = 2
short_rows = []
for r in range(ROWS):
    if r % 2:
        short_rows.append("A" * COLUMNS)
    else:
        short_rows.append("." * B_MARGIN + "B" * (COLUMNS - 2 * B_MARGIN) + "." * B_MARGIN)

# check counts and centroids
long_centre = (len(LONG_ROW) - 1) / 2
for letter in "CD":
    slots = [i for i, c in enumerate(LONG_ROW) if c == letter]
    assert len(slots) == RESISTORS[letter][1]
    assert sum(slots) == len(slots) * long_centre
for letter in "AB":
    cells = [(r, c) for r, row in enumerate(short_rows) for c, x in enumerate(row) if x == letter]
    assert len(cells) == RESISTORS[letter][1]
    assert sum(r for r, _ in cells) * 2 == len(cells) * (ROWS - 1)
    assert sum(c for _, c in cells) * 2 == len(cells) * (COLUMNS - 1)


def chain(letter, cells, upward):
    """Nodes of each unit of a chain, bottom head first, in the order the chain runs.

    Neighbours in a row share a head, so the direction turns at every unit in a row, and a
    link between rows leaves one row's last unit at the head facing the next row, so the
    direction holds across it: upward[k] says whether unit k runs up."""
    name, count, first, last, _ = RESISTORS[letter]
    units = []
    for k, cell in enumerate(cells):
        a = first if k == 0 else f"{name}_{k}"
        b = last if k == count - 1 else f"{name}_{k + 1}"
        units.append((cell, (a, b) if upward[k] else (b, a)))
    return units


# Short chains turn at the row ends: Rf1 up the B rows from s1 at the bottom left to u at the
# top left, Rin1 down the A rows from in at the top right to s1 at the bottom left.
units = {}
for letter, order in (("B", 1), ("A", -1)):
    cells, upward = [], []
    rows = [r for r in range(ROWS) if letter in short_rows[r]][::order]
    for turn, r in enumerate(rows):
        columns = [c for c in range(COLUMNS) if short_rows[r][c] == letter]
        if (turn % 2 == 0) != (order == 1):
            columns = columns[::-1]
        cells += [(r, c) for c in columns]
        upward += [(j % 2 == 0) == (order == 1) for j in range(len(columns))]
    for (r, c), nodes in chain(letter, cells, upward):
        units[f"Xshort_{r:02d}_{c:02d}"] = (nodes, UNIT)

# long chains run down from their ports at the top, turning at every unit
for letter in "CD":
    cells = [i for i, c in enumerate(LONG_ROW) if c == letter]
    for slot, nodes in chain(letter, cells, [k % 2 == 1 for k in range(len(cells))]):
        units[f"Xlong_{slot:02d}"] = (nodes, LONG_UNIT)

lines = [
    "* generated by ip/ratio_array.py, do not edit by hand",
    "",
    "* pw is the switches' p-well; its junction to the deep n-well at vdd is in ip/mamdera.spice.",
    ".subckt ratio_array in u s1 x s4 vmid t0 t1 t2 t3 t4 t5 vdd vss pw",
    "",
    "* Units are named by their place, Xshort_ROW_COLUMN and Xlong_SLOT from the bottom left;",
    "* each unit's first node is at its bottom head. A rin1, B rf1, C r4a, D r4b, . dummy:",
    f"* long row: {LONG_ROW}",
]
for r in range(ROWS - 1, -1, -1):
    lines.append(f"* short row {r:02d}: {short_rows[r]}")

# long row between its dummies
lines += ["", "* long row"]
lines.append(f"Xlong_dummy_left vss vss vss {LONG_UNIT}")
for name in sorted(n for n in units if n.startswith("Xlong")):
    (a, b), unit = units[name]
    lines.append(f"{name} {a} {b} vss {unit}")
lines.append(f"Xlong_dummy_right vss vss vss {LONG_UNIT}")

# short block, its dummies inside and in the ring
lines += ["", "* short block"]
for r in range(-1, ROWS + 1):
    for c in range(-1, COLUMNS + 1):
        name = f"Xshort_{r:02d}_{c:02d}"
        inside = 0 <= r < ROWS and 0 <= c < COLUMNS
        if inside and name in units:
            (a, b), unit = units[name]
            lines.append(f"{name} {a} {b} vss {unit}")
        else:
            lines.append(f"Xshort_dummy_{r + 1:02d}_{c + 1:02d} vss vss vss {UNIT}")

# divider from u
lines += [
    "",
    "* divider from u",
    f"Xdivider_top u ladder5 vss {LADDER}",
    f"Xdivider_bottom ladder5 vmid vss {DIVIDER_BOTTOM}",
]

# r-2r ladder
lines += ["", "* r-2r ladder, t5 steers the largest leg"]
for bit in range(5, -1, -1):
    lines += [
        f"Xleg{bit}a ladder{bit} leg{bit}_mid vss {LADDER}",
        f"Xleg{bit}b leg{bit}_mid leg{bit} vss {LADDER}",
    ]
    if bit > 0:
        lines.append(f"Xseries{bit} ladder{bit} ladder{bit - 1} vss {LADDER}")

lines += [
    "",
    "* termination, through an always-on switch so every 2R leg carries one on-resistance",
    f"Xend_a ladder0 end_mid vss {LADDER}",
    f"Xend_b end_mid end vss {LADDER}",
    f"Xend_switch end vdd vmid pw {SWITCH}",
]

# switches and drivers
lines += ["", "* leg switches, pin high steers the leg into s1"]
for bit in range(5, -1, -1):
    lines += [
        f"Xon{bit} leg{bit} on{bit} s1 pw {SWITCH}",
        f"Xoff{bit} leg{bit} off{bit} vmid pw {SWITCH}",
    ]

lines += ["", "* switch drivers"]
for bit in range(5, -1, -1):
    lines += [
        f"Xdrive{bit}p off{bit} t{bit} vdd vdd {INVERTER_P}",
        f"Xdrive{bit}n off{bit} t{bit} vss vss {INVERTER_N}",
        f"Xbuffer{bit}p on{bit} off{bit} vdd vdd {INVERTER_P}",
        f"Xbuffer{bit}n on{bit} off{bit} vss vss {INVERTER_N}",
    ]

lines += [
    "",
    "* switch p-well in deep n-well, tied to vmid",
    f"Xtie pw vmid vss {TIE}",
    "",
    ".ends ratio_array",
]

path = pathlib.Path(__file__).with_name("ratio_array.spice")
path.write_text("\n".join(lines) + "\n")

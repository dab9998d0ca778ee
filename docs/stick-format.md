# The stick format

A stick file is plain text, one statement a line; `#` starts a comment. x is given in columns (half sites,
0.24 um; column c is at x = 0.24 c), on most statements with an offset in um (`7+0.01`, `25-0.095`: section
"Offsets"); y in tracks (track t is at y = 0.185 + 0.37 t, t = 0..8) or by name: `vgnd` and `vpwr` (the rail
centres), `n` and `p` (the centre of that diffusion strip). Widths and lengths that are device properties (W, L)
are in um. The template (docs/template.md) fixes everything else.

In the table, C, C0 and C1 are columns that may carry an offset (`C`, `C+F`, `C-F`); "plain column" means a column
alone. G, the gate column a poly contact joins, is a plain column: the gate's offset is given on its `gate` line.

| statement | meaning |
|---|---|
| `cell NAME sites N` | first statement: the cell and its width in sites |
| `diff n\|p C0 C1 w W [vt hvt\|svt]` | an n (pull-down) or p (pull-up) diffusion strip from column C0 to C1 (each with an offset or none), W um wide; n strips start at the template's bottom anchor, p strips end at its top anchor. p strips are hvt unless `vt svt` is given (the checks reject svt pull-ups: the option exists so a submission can draw the wrong device). A cell may have several strips of a kind, each on columns of its own: the columns between two strips are a diffusion break |
| `gate C n\|p\|np [l L]` | a poly column at column C (offset allowed) over the n strip, the p strip or both (the strip that holds column C, strictly inside it); L defaults to 0.15 um and may be any length on Magic's 0.005 um grid (0.225: section "Lengths on Magic's grid"). A column may hold one gate over both strips, or one gate over n and another over p (a split column: two gates on two nets); the gates of one column share one offset |
| `pc C T [to G] [pad track\|column]` | a poly contact at column C (offset allowed), track T, with a poly strap along the track to the gate column G (`to C`: the contact sits on its own gate column). Two `pc` lines at the same place with different `to` strap one contact to two gates. On a split column the contact joins the gate on its side of the n-well edge (tracks below it: the n gate; above: the p gate). `pad` turns its li1 pad along the track or along the column (section "Poly contact pads") |
| `ct n\|p C` | diffusion contacts at column C (offset allowed) on that strip, stacked along W, with an li1 strap over them |
| `li C0 Y0 C1 Y1` | an li1 strap along one column or one track; its ends take offsets (a strap along a column has the same column and offset at both ends) |
| `m1 C0 T0 C1 T1` | a met1 strap along one column or one track, 0.23 um wide; its ends take offsets |
| `mcon C T` | an li1-met1 contact (offset allowed); its met1 pad is 0.29 um wide and 0.23 um tall (section "The mcon pad") |
| `tap n\|p C` | a tap one site wide at plain column C (no offset) with its contacts and an li1 strap to its rail (n tap to VPWR inside the n-well, p tap to VGND) |
| `pin NAME C T input\|output\|inout [li\|m1]` | a signal pin label at a track crossing, plain column C (no offset: pins sit on the li1 tracks); VGND, VPWR, VPB and VNB are drawn by the template |

Two straps in the drawing follow from the template and are not statements: a poly strap between a contact and
a gate closer than poly.2 (0.21 um) is drawn as tall as the contact's poly pad, so that no notch narrower than
poly.2 is left between them; a contact at its own gate's x (`pc C T to C` with the same offset as the gate) has
its li1 pad along the column (li.5 takes the 0.08 um enclosure on either pair of opposite sides), leaving the
columns either side free for li1, unless it says `pad track`. A strap to `n` or `p` lands on the centre of the
strip under its column; a strap along a track at `n` or `p` must lie over one strip.

Errors name the file and line (`labs/x/x.stick:7: gate column 9 is not inside the n strip`); a file that does not
parse writes nothing. The parser checks the grammar, ranges and references (a gate inside its strip, a contact on
a strip, a strap naming a drawn strip); design rules are left to Magic's and KLayout's DRC.

Rules the parser adds to the grammar (amstick/formats/stick.py):

- **Text.** A stick file is UTF-8 text with no control characters other than tab, line breaks and form feed;
  anything else is refused as `not UTF-8 text at byte N` or `not text: control character U+0000 at byte N`
  (bytes counted from 0). The grader treats such a file as a usage error: one line, exit status 2, no score sheet.
- **Limits, by count.** At most 64 KiB in the file (`MAX_BYTES`), 400 characters in a line (`MAX_LINE`), 2000
  statements (`MAX_STATEMENTS`), 1 to 64 sites (`amstick.cells.MAX_SITES`, the same limit as a cell's definition
  file), columns 0 to 2 x sites, tracks 0 to 8, and no width or length larger than the row (3.33 um). Each is
  checked on the line that breaks it, so a file such as `cell am_inv_1 sites 99999999` fails on line 1 at once
  instead of being drawn.
- **Widths on the device grid, lengths on Magic's grid.** W must be a multiple of 0.01 um, twice Magic's 0.005 um
  grid: the generator draws a strip's centre (where a strap to `n` or `p` lands) at its anchor + W/2, so W/2 must
  be on the 0.005 um grid. An n strip 0.325 um wide is refused at parse with that rule (`w 0.325 is not a
  multiple of 0.01 um ...`), not left for the layout step to fail on. L need only be on the 0.005 um grid
  (`l 0.1525` is refused as `l 0.1525 is off the 0.005 um grid`): a gate is not drawn centred on its x but from
  x - L/2 rounded down to the grid (section "Lengths on Magic's grid").
- **Offsets.** An offset is `+F` or `-F` after a column, F in um: more than 0, less than a column (0.24), on the
  0.005 um grid, at most 8 characters; the x it gives lies inside the cell (0 to 0.48 x sites). `3+0.003` is refused
  as off the grid; `3+0`, `3+0.24` and `4-0.25` as `an offset is more than 0 and less than a column` (a whole column
  is the next column: write `4`); `0-0.005` as outside the cell (x -0.005 um); `3+`, `3+a` and `3++0.01` as not a
  number (`3++0.01` reads as the column `3+`). The gates of one column share one offset (`gate 5+0.01 n` with `gate
  5+0.015 p`, or `gate 5 n` with `gate 5-0.01 p`, is refused on the second line). Taps and pins take plain columns:
  `pin A 3+0.01 3 input` is refused (`pin must be a whole number`).
- **Poly contact pads.** `pad` comes last on a `pc` line and is followed by `track` or `column`; any other word is
  refused (`pad 'diagonal': use track or column`), and so are `pad` alone and `pad` anywhere else on the line
  (`pc 3 3 pad track to 3`: `expected 'pc C T [to GATECOL] [pad track|column]'`).
- **Repeated statements.** A drawing statement given twice with the same values (`gate 3 np l 0.15` on two lines,
  or `w 1.0` and `w 1.00`) draws one shape and counts once: it changes neither the layout nor the score, and the
  grader's parse check notes the repeat. A second strip of a kind or a second pin of a name with other values is
  an error, and so is a second `cell` statement.
- **Strips, gates and contacts.** Strips of a kind do not share a column (`n strip 5..9 shares columns with the
  n strip of line 2 (2..5)`); a gate lies strictly inside a strip of each kind it covers (`gate column 5 is not
  inside an n strip`, also for a gate in a diffusion break); two gates of a column do not cover the same kind
  (`gate 4 n` with `gate 4 np`); a contact lies on a strip (`contact column 5 is not on an n strip`); a strap
  naming `n` or `p` has one strip of that kind under all its columns (`strap names n, but no one n strip lies
  under columns 2..8`). These checks compare columns, not x: a gate or contact moved by its offset next to
  another is left to DRC (licon.11 in Magic's drc(full), section "Offsets"). tests/cases/stick/ holds files
  for these rules and for each offset and pad error, with the line each must fail on and a piece of its message.
- **Names.** Cell and pin names are ASCII letters, digits and `_`, at most 64 characters.
- **Numbers.** Columns, tracks, offsets, W and L are meant to be ASCII digits. Listed miss: the parser takes some
  other Unicode digits for numbers (U+0663, an Arabic-Indic three, reads as 3) and stops on others (U+00B2, a
  superscript two, as a column or as the last digit of an offset) with a bare ValueError instead of an error naming
  the file and line. tests/cases/stick/column_superscript_digit.stick and offset_superscript_digit.stick hold the
  two cases; tests/test_stick.py keeps them as strict expected failures until the parser takes ASCII digits only.

Example: this is labs/am_inv_1/am_inv_1.stick, the reference answer of the am_inv_1 lab, without its opening
comment line (tests/test_grade.py checks that it has the reference's statements and that it grades full marks):

```
cell am_inv_1 sites 3
diff n 2 4 w 0.65        # pull-down strip: VGND contact at column 2, Y contact at column 4
diff p 2 4 w 1.00        # pull-up strip: VPWR contact at column 2, Y contact at column 4
gate 3 np l 0.15         # one poly column over both strips
pc 1 3 to 3              # input contact at column 1, track 3, strapped in poly to the gate
ct n 2
ct n 4
ct p 2
ct p 4
li 2 vgnd 2 n            # source of the pull-down to the VGND rail
li 2 p 2 vpwr            # source of the pull-up to the VPWR rail
li 4 n 4 p               # output strap
li 4 3 5 3               # output spur to the li1 track at column 5
pin A 1 3 input
pin Y 5 3 output
```

A second example, labs/am_einvp_1/am_einvp_1.stick (the am_einvp_1 lab's reference, 7 sites): a gate over the n
strip only (column 5, the pull-down's enable device, gate TE) and one over the p strip only (column 7, the
pull-up's enable device, gate TE_B), the stacks' inner nodes left without contacts (n columns 6 to 8, p column
8), and one TE contact strapped to two gates (its first ten statements):

```
cell am_einvp_1 sites 7
diff n 2 11 w 0.65       # TE_B | TE | VGND | TE | inner node NI | A | Z
diff p 2 11 w 1.00       # TE_B | TE | VPWR | TE_B | inner node PI | A | Z
gate 3 np                # TE inverter (MN2, MP2)
gate 5 n                 # pull-down enable device MN0 (TE), over the n strip only
gate 7 p                 # pull-up enable device MP0 (TE_B), over the p strip only
gate 9 np                # data devices MN1 and MP1 (A)
pc 4 3 to 3              # TE: one poly contact between the two TE gates ...
pc 4 3 to 5              # ... strapped in poly to both
pc 7 3 to 7              # TE_B: a poly contact on the p-only gate, below the p strip
pc 9 3 to 9              # A
```

Why 7 sites and not the 5 of the kit's sky130_fd_sc_hs__einvp_1: the format draws straight poly columns, and
between the two strips of the 3.33 um row only track 3 can hold a poly contact (a trial with a contact on track 4
failed Magic drc(full) with licon.9 + psdm.5a: the p implant band starts at the n-well edge, 1.66 um). Three contacts (TE, TE_B, A) on one track, each two columns from the
next gate it does not join and from any vertical li1 strap (TE_B's and Z's), and the pull-up's TE_B gate two
columns from the pull-down's TE gate, need columns 2 to 11; a contact on column 11 needs a seventh site for the
diffusion's edge distance (0.135 um). The kit's cell jogs its poly. The unmet list carries the row
(cell:am_einvp_1-sites).

A third example, labs/am_latz_1/am_latz_1.stick (the am_latz_1 lab's reference, 15 sites, every gate L 0.225 um),
a few of its statements with what they use (section "Offsets" says where each offset comes from):

```
cell am_latz_1 sites 15
diff n 2 17+0.02 w 0.42      # the latch's n strip ends at a contact 0.02 right of column 17
gate 3+0.005 np l 0.225      # 0.245 right of the contact at column 2: licon.11 at L 0.225
ct n 4+0.015                 # 0.25 right of that gate: licon.11 on the gate's wider half (0.115)
gate 5+0.02 n l 0.225        # 0.245 right of that contact
gate 7 np l 0.225            # two columns after gate 5 with no contact between: no offset needed
pc 7 3 to 7 pad track        # D: its li1 pad along track 3, so that li1 can run along track 4 above it
pc 9+0.02 3 to 9 pad track   # the next contact on track 3, 0.5 from the last: li1 pads 0.33 + li.3 0.17
mcon 19+0.1 1                # an mcon takes the offset of the contact under it (met1 pad 0.29 x 0.23)
m1 19+0.1 1 19+0.1 5         # a met1 strap along a column: the same offset at both ends
pin Z 21 1 output            # pins take plain columns (the li1 tracks)
```

tests/cases/am_latz_1/unstretched.stick is the same drawing with every gate at L 0.15 (the same columns and
offsets), the wrong answer drawn at 0.15 um against the 0.225 um netlist.

## Offsets

A column with an offset, `C+F` or `C-F`, stands for x = 0.24 C + F or 0.24 C - F um. `gate`, `pc`, `ct`, `mcon`
and both ends of `diff`, `li` and `m1` take one; `tap`, `pin` and the `to` column of `pc` do not (rules above).
The generator adds the offset to the column's x for every box it draws for the statement, and for nothing else:
a strap to a contact or gate that carries an offset must carry the same offset to end on it.

What offsets are for: the column grid (0.24 um) places a contact and a gate one column apart, and at L 0.225 um
that is too close. licon.11, the spacing of a diffusion contact to a gate, is 0.05 um for standard-cell gates
(scnfet, scpfet, scpfethvt: the types our gates are drawn as, scnmos and scpmoshvt) and 0.055 for the others in
Magic's sky130A tech, "Diffusion contact to standard cell gate" in its drc section. The contact's licon is 0.17
wide (0.085 each side of its x); a gate of L 0.225 is drawn 0.11 left and 0.115 right of its x (section "Lengths
on Magic's grid"). So between centres:

| pair | at L 0.15 | at L 0.225 |
|---|---|---|
| contact left of a gate | 0.085 + 0.05 + 0.075 = 0.21 | 0.085 + 0.05 + 0.11 = 0.245 |
| contact right of a gate | 0.085 + 0.05 + 0.075 = 0.21 | 0.085 + 0.05 + 0.115 = 0.25 |
| gate, contact, gate | 0.42 | 0.495 |

At L 0.15 a column (0.24) is enough; at L 0.225 a contact left of a gate needs its gate 0.005 past the next
column, one right of it 0.01 past it, so that each pair sits at the rule's pitch and not a whole column further
(a column further would add 0.24 a contact and widen the cell). Recipe for a stretched cell: walk each strip left
to right and give each gate and contact the smallest offset that keeps 0.245 (contact, then gate) or 0.25 (gate,
then contact) from the one before it; two gates two columns apart with no contact between them (a stack) are
0.48 apart, more than poly.2 asks (0.21 + 0.225), so a stack gate needs no offset of its own and a chain of
offsets can start again at it. Then check the other rules the offsets move (below).

licon.11 is checked by Magic's drc(full) only. The KLayout deck the gates run (the kit's sky130A_mr.drc,
`amstick.kit.KLAYOUT_DRC_DECK`) has no licon.11 rule: its licon section is licon.1 to licon.6 (read in the deck on
2026-12-18; `tests/test_gen_offsets.py::test_klayout_deck_has_no_licon11`). The kit's other KLayout deck,
sky130A.lydrc, which the gates do not run, has it as licon.11 (0.055) and licon.11a (0.05 inside areaid.sc).
A planted copy of am_latz_1 with one gate 0.005 um too close to a contact (gate 5+0.015, contact on its left;
gate 25-0.09, contact on its right: tests/cases/drc/latz_licon11.json) fails Magic drc(full) with licon.11 and
nothing else, between taps, and passes the KLayout deck; the reference passes both
(`tests/test_gen_offsets.py::test_planted_gate_too_close_fails_magic_licon11_only`,
`test_reference_between_taps_is_clean`; Magic 8.3.629, KLayout 0.30.8, 2026-12-18, on top of commit 54a5d68).

Where the offsets of am_latz_1 come from (x in um, from the generated shapes; every rule below is met exactly,
measured with `amstick.layout.gen.shapes_for` on 2026-12-18 and checked by tests/test_gen_offsets.py for licon.11):

| statements | x | rule that sets it |
|---|---|---|
| `ct n 2`, `gate 3+0.005`, `ct n 4+0.015`, `gate 5+0.02` | 0.48, 0.725, 0.975, 1.22 | licon.11: 0.245, 0.25, 0.245 between centres (gate 5 also sits poly.2, 0.21, from D's poly pad at 1.68) |
| `gate 7` | 1.68 | a stack gate (NI1 between gates 5 and 7 has no contact): no offset |
| `ct n 8+0.01`, `ct p 10+0.03`, `ct 14+0.07`, `ct 26-0.085` | 1.93, 2.43, 3.43, 6.155 | licon.11: 0.25 right of the gate before |
| `gate 9+0.02`, `11+0.04`, `13+0.06`, `15+0.08` | 2.18, 2.68, 3.18, 3.68 | li.3: their poly contacts sit on track 3 with li1 pads along the track, 0.33 wide, so contacts on track 3 are 0.5 apart (0.33 + 0.17), 0.02 more than two columns; licon.11 would ask only 0.245 after a contact |
| `ct 17+0.02` | 4.1 | li.3: its li1 strap (Q, n to p) 0.17 from the X contact's pad on track 3 (3.845) |
| `diff 19+0.1 ...`, `ct 19+0.1` | 4.66 | diff/tap.3: the output stage's strips start 0.27 after the latch's strips end (4.245 to 4.515) |
| `gate 20+0.105` | 4.905 | licon.11: 0.245 right of the contact at 4.66 |
| `gate 23-0.115`, `25-0.095`, `27-0.075` | 5.405, 5.905, 6.405 | li.3: contacts on track 3 0.5 apart, from RE_B's at 4.905 |
| `ct 28+0.105`, `diff ... 28+0.105` | 6.825 | li.3: its li1 strap (RE_B, n to p) 0.17 from RE's pad on track 3 (6.57) |

The `li`, `m1` and `mcon` lines then carry the offset of the contact or gate they land on.

A rule that offsets and stretched gates can meet and the labs at L 0.15 on plain columns never did: two pull-up
gates whose hvtp (each gate grown by 0.18) leaves a gap of exactly 0.375 um. Magic writes hvtp with its gaps of up
to 0.37 closed (grow 0.185, shrink 0.185, in the tech file's GDS output of HVTP) and hvtp.2 asks for 0.38, so
0.375, the one grid value between, stays open and the KLayout deck reports hvtp.2 (Magic does not check
implants). Two pull-up gates at L 0.15 on plain columns leave 0.21 or 0.45 or more; two of L 0.225 0.96 apart
(four columns, no offset between them) or of L 0.15 0.885 apart leave 0.375 and fail. Measured on a 6-site cell
between taps with gates 3 and 7 (hvtp gaps 0.37, 0.375, 0.38 at each length: KLayout clean, hvtp.2 x1, clean;
Magic clean at all six) in `tests/test_gen_offsets.py::test_hvtp_window_between_pull_up_gates`, 2026-12-18.
am_latz_1's pull-up gates 3 and 7 are 0.955 apart (gap 0.37): a copy with either moved 0.005 away from the other
failed hvtp.2 in the KLayout deck (the first planted copies of tests/cases/drc/latz_licon11.json, run the same
day; its cases now move other gates).

## Lengths on Magic's grid

A gate of length L is drawn from x - left to x + right, where left is L/2 rounded down to the 0.005 um grid and
right is the rest (`amstick.layout.template.gate_halves`): L 0.15 is 0.075 / 0.075, L 0.225 is 0.11 / 0.115, L
0.155 is 0.075 / 0.08. The poly column and the device (scnmos, scpmoshvt) take the same x range, and a poly strap
from a contact to the gate uses the half on the contact's side for the poly.2 gap. So L may be any length on the
grid; the wider half is on the right, which is why a contact right of a stretched gate needs 0.005 more than one
left of it (section "Offsets").

## Poly contact pads

A poly contact's li1 pad is the licon (0.17) with 0.08 at two opposite ends (li.5): 0.33 x 0.17 along the track
or 0.17 x 0.33 along the column. Without `pad`, a contact at its own gate's x (`to` its own column, and the same
offset as that column's gates) has its pad along the column, so the columns either side stay free for li1; any
other contact has it along the track. `pad track` or `pad column` says which, whatever the contact joins:

```
pc 7 3 to 7               # on its own gate: pad along the column, x 1.595..1.765, y 1.13..1.46
pc 7 3 to 7 pad track     # the same contact, pad along track 3: x 1.515..1.845, y 1.21..1.38
pc 4+0.015 3 to 3         # beside its gate: pad along the track (the default)
pc 9 3 to 9               # with gate 9+0.02: not at its gate's x, so a poly strap 0.02 long and a pad along the track
```

am_latz_1 puts its contacts on track 3 with `pad track`, so that li1 can run along track 4 above them (GATE, Q,
RE_B). Nothing but the li1 pad changes with the word
(`tests/test_stick.py::test_pad_track_draws_the_li1_pad_along_the_track`). Two `pc` lines at one place (one
contact strapped to two gates) give the same `pad` word or none; different words are refused at parse
(tests/cases/stick/pc_two_pads.stick).

## The mcon pad

An mcon (`mcon C T`) draws the 0.17 cut, an li1 square under it and a met1 pad 0.29 um wide and 0.23 um tall: 0.06
of met1 left and right of the cut (met1.5 asks 0.06 on one pair of opposite sides), 0.03 above and below (met1.4). A
met1 strap is 0.23 wide (the cut and 0.03 either side), so a pad on track t and a strap along track t + 1 are
0.37 - 0.115 - 0.115 = 0.14 apart, met1.2 exactly; a pad 0.29 tall would leave 0.11. A pad alone is 0.0667 um^2, less than
met1.6 (0.083; the rule's numbers, not run): an mcon is meant to sit on a met1 strap.
`tests/test_gen_offsets.py::test_mcon_pad_and_strap_on_the_next_track_keep_met1_2` draws the pair and reads met1.2
from the tech file.

## Drawing a latch: the clocks cross

A clocked-inverter (C2MOS) latch has GATE on the input stage's pull-down and on the feedback's pull-up, and
GATE_B on the other two. Drawn on split columns (an n gate and a p gate of two nets on one column), the p gate
could not be contacted: between the strips of the 3.33 um row only track 3, below the n-well edge, holds a poly
contact (the am_einvp_1 example above), so a poly contact there joins the n gate. am_latz_1 therefore draws no
split column (labs/am_latz_1/am_latz_1.stick):

- the input stage's pull-down clock GATE is an n-only gate (column 5) over the pull-up's inner node PI1, and the
  feedback's pull-up clock GATE a p-only gate (column 11) over the pull-down's inner node NI2; each reaches its own
  contact on track 3;
- the input stage's pull-up clock and the feedback's pull-down clock, both GATE_B, share one column over both
  strips (column 9); X therefore has its n contact at column 8 and its p contact at column 10, joined in met1;
- the input stage's pull-down has its GATE device at VGND (labs/am_latz_1/am_latz_1.py says so), so its n-only gate
  and the GATE inverter's gate sit either side of the rail contact at column 4 and share one poly contact there,
  strapped to both (as am_einvp_1's TE).

li1 cannot cross a contact's strap or another net's li1, so the nets that cross run in met1 or along track 4 above
the track-3 contacts (`pad track`): GATE in li1 along track 4 (columns 4 to 11), Q in li1 along track 4 (13 to 17),
RE_B in li1 along track 4 (20 to 28), GATE_B in met1 along track 6, X in met1 along tracks 1 and 7 with a met1
column at 15, RE in met1 along track 2, Z's two contacts joined by a met1 column. No poly routing beyond the straps
on track 3 was needed, so the format has no poly-wire statement. The cell is 15 sites, one fewer than the kit's
sky130_fd_sc_hs__dlxtp_1 on the same row and 9 fewer than dlxtp_1 + ebufn_1, which do its job together (the main
job's record "width beside the kit's hs cell").

# The stick format

A stick file is plain text, one statement a line; `#` starts a comment. x is given in columns (half sites,
0.24 um; column c is at x = 0.24 c), y in tracks (track t is at y = 0.185 + 0.37 t, t = 0..8) or by name:
`vgnd` and `vpwr` (the rail centres), `n` and `p` (the centre of that diffusion strip). Widths and lengths that
are device properties (W, L) are in um. The template (docs/template.md) fixes everything else.

| statement | meaning |
|---|---|
| `cell NAME sites N` | first statement: the cell and its width in sites |
| `diff n\|p C0 C1 w W [vt hvt\|svt]` | an n (pull-down) or p (pull-up) diffusion strip from column C0 to C1, W um wide; n strips start at the template's bottom anchor, p strips end at its top anchor. p strips are hvt unless `vt svt` is given (the checks reject svt pull-ups: the option exists so a submission can draw the wrong device). A cell may have several strips of a kind, each on columns of its own: the columns between two strips are a diffusion break |
| `gate C n\|p\|np [l L]` | a poly column at column C over the n strip, the p strip or both (the strip that holds column C, strictly inside it); L defaults to 0.15 um. A column may hold one gate over both strips, or one gate over n and another over p (a split column: two gates on two nets) |
| `pc C T [to G]` | a poly contact at column C, track T, with a poly strap along the track to the gate column G (`to C`: the contact sits on its own gate column). Two `pc` lines at the same place with different `to` strap one contact to two gates. On a split column the contact joins the gate on its side of the n-well edge (tracks below it: the n gate; above: the p gate) |
| `ct n\|p C` | diffusion contacts at column C on that strip, stacked along W, with an li1 strap over them |
| `li C0 Y0 C1 Y1` | an li1 strap along one column or one track |
| `m1 C0 T0 C1 T1` | a met1 strap along one column or one track |
| `mcon C T` | an li1-met1 contact |
| `tap n\|p C` | a tap one site wide at column C with its contacts and an li1 strap to its rail (n tap to VPWR inside the n-well, p tap to VGND) |
| `pin NAME C T input\|output\|inout [li\|m1]` | a signal pin label at a track crossing; VGND, VPWR, VPB and VNB are drawn by the template |

Two straps in the drawing follow from the template and are not statements: a poly strap between a contact and
a gate closer than poly.2 (0.21 um) is drawn as tall as the contact's poly pad, so that no notch narrower than
poly.2 is left between them; a contact on its own gate column (`pc C T to C`) has its li1 pad along the column
(li.5 takes the 0.08 um enclosure on either pair of opposite sides), leaving the columns either side free for
li1. A strap to `n` or `p` lands on the centre of the strip under its column; a strap along a track at `n` or `p`
must lie over one strip.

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
- **Widths and lengths on the device grid.** W and L must be multiples of 0.01 um, twice Magic's 0.005 um grid:
  the generator draws a strip's centre (where a strap to `n` or `p` lands) at its anchor + W/2 and a gate's poly
  from its column - L/2 to + L/2, so W/2 and L/2 must be on the 0.005 um grid. An n strip 0.325 um wide is refused
  at parse with that rule (`w 0.325 is not a multiple of 0.01 um ...`), not left for the layout step to fail on.
- **Repeated statements.** A drawing statement given twice with the same values (`gate 3 np l 0.15` on two lines,
  or `w 1.0` and `w 1.00`) draws one shape and counts once: it changes neither the layout nor the score, and the
  grader's parse check notes the repeat. A second strip of a kind or a second pin of a name with other values is
  an error, and so is a second `cell` statement.
- **Strips, gates and contacts.** Strips of a kind do not share a column (`n strip 5..9 shares columns with the
  n strip of line 2 (2..5)`); a gate lies strictly inside a strip of each kind it covers (`gate column 5 is not
  inside an n strip`, also for a gate in a diffusion break); two gates of a column do not cover the same kind
  (`gate 4 n` with `gate 4 np`); a contact lies on a strip (`contact column 5 is not on an n strip`); a strap
  naming `n` or `p` has one strip of that kind under all its columns (`strap names n, but no one n strip lies
  under columns 2..8`). tests/cases/stick/ holds a file for each, with the line it must fail on.
- **Names.** Cell and pin names are ASCII letters, digits and `_`, at most 64 characters.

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

# The stick format

A stick file is plain text, one statement a line; `#` starts a comment. x is given in columns (half sites,
0.24 um; column c is at x = 0.24 c), y in tracks (track t is at y = 0.185 + 0.37 t, t = 0..8) or by name:
`vgnd` and `vpwr` (the rail centres), `n` and `p` (the centre of that diffusion strip). Widths and lengths that
are device properties (W, L) are in um. The template (docs/template.md) fixes everything else.

| statement | meaning |
|---|---|
| `cell NAME sites N` | first statement: the cell and its width in sites |
| `diff n\|p C0 C1 w W [vt hvt\|svt]` | the n (pull-down) or p (pull-up) diffusion strip from column C0 to C1, W um wide; n strips start at the template's bottom anchor, p strips end at its top anchor. p strips are hvt unless `vt svt` is given (the checks reject svt pull-ups: the option exists so a submission can draw the wrong device) |
| `gate C n\|p\|np [l L]` | a poly column at column C over the n strip, the p strip or both; L defaults to 0.15 um |
| `pc C T [to G]` | a poly contact at column C, track T, with a poly strap along the track to the gate column G |
| `ct n\|p C` | diffusion contacts at column C on that strip, stacked along W, with an li1 strap over them |
| `li C0 Y0 C1 Y1` | an li1 strap along one column or one track |
| `m1 C0 T0 C1 T1` | a met1 strap along one column or one track |
| `mcon C T` | an li1-met1 contact |
| `tap n\|p C` | a tap one site wide at column C with its contacts and an li1 strap to its rail (n tap to VPWR inside the n-well, p tap to VGND) |
| `pin NAME C T input\|output\|inout [li\|m1]` | a signal pin label at a track crossing; VGND, VPWR, VPB and VNB are drawn by the template |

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

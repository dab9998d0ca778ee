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

Example (labs/am_inv_1/am_inv_1.stick):

```
cell am_inv_1 sites 3
diff n 2 4 w 0.65
diff p 2 4 w 1.00
gate 3 np l 0.15
pc 1 3 to 3
ct n 2
ct n 4
ct p 2
ct p 4
li 2 vgnd 2 n
li 2 p 2 vpwr
li 4 n 4 p
pin A 1 3 input
pin Y 4 3 output
```

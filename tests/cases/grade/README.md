Inputs for the grader's own tests (tests/test_grade.py), written for the tests.

- `am_inv_1.stick`: the 30-byte file `cell am_inv_1 sites 99999999` with a CR LF line end (issue 5, section 3: it
  took 20 GB of memory before the parser's limits); the parse check must fail on line 1 with the sites limit.

Binary and non-UTF-8 inputs are written by the tests themselves into their temporary folders.
- `einvp_pin_mismatch_lvs.txt`: netgen's LVS report of tests/cases/am_einvp_1/a_te_swapped.stick (A and TE labels
  swapped in place), written by the grader's LVS check on 2026-12-18 (`python -m amstick grade am_einvp_1
  .../a_te_swapped.stick`); the test of `pin_mismatches` reads its last pin table.

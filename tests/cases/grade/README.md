Inputs for the grader's own tests (tests/test_grade.py), written for the tests.

- `am_inv_1.stick`: the 30-byte file `cell am_inv_1 sites 99999999` with a CR LF line end (issue 5, section 3: it
  took 20 GB of memory before the parser's limits); the parse check must fail on line 1 with the sites limit.

Binary and non-UTF-8 inputs are written by the tests themselves into their temporary folders.

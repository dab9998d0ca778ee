Garbled stick files for tests/test_stick.py, written for the tests: each has one fault, named by its file name.
expected.json gives the line number the parser must report for each file, messages.json a piece of the message
it must give (so that a file fails for its own fault, not for another on the same line). Every file here has an
entry in both (tests/test_stick.py checks that too).

The offset cases (offset_*, gate_column_*, pad_*) cover the statements of docs/stick-format.md, "Offsets" and
"Poly contact pads". offset_superscript_digit.stick and column_superscript_digit.stick hold a digit such as
U+00B2, which passes str.isdigit but not int() or float(): the parser takes ASCII digits only and names the file
and line.

Garbled stick files for tests/test_stick.py, written for the tests: each has one fault, named by its file name,
and the line number the parser must report is in expected.json.

"""Damaged copies of a Liberty file that the Liberty reader must reject: (name, text replaced, replacement),
each applied once to lib/amstick__tt_025C_1v80.lib (in am_inv_1's group, whose text occurs once). Read by
tests/test_liberty.py and by the evaluation of liberty-parser (tests/cases/charz/eval_liberty_parser.py)."""

GARBLED = [
    ("missing_semicolon", "    area : 4.7952;\n", "    area : 4.7952\n"),
    ("missing_colon", "    area : 4.7952;\n", "    area 4.7952;\n"),
    ("stray_character", "    pin (\"Y\") {\n      direction : \"output\";\n",
     "    pin (\"Y\") {\n      direction : \"output\"; @\n"),
    ("unterminated_string", "\n      when : \"A\";\n", "\n      when : \"A;\n"),
    ("unbalanced_paren", "    pin (\"Y\") {", "    pin (\"Y\" {"),
    ("duplicate_attribute", "    pin (\"Y\") {\n      direction : \"output\";\n",
     "    pin (\"Y\") {\n      direction : \"output\";\n      direction : \"output\";\n"),
    ("unclosed_comment", " */\nlibrary", "\nlibrary"),
]

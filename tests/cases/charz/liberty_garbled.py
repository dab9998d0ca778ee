"""Damaged copies of a Liberty file that the Liberty reader must reject: (name, text replaced, replacement),
each applied once to lib/amstick__tt_025C_1v80.lib. Read by tests/test_liberty.py and by the evaluation of
liberty-parser (tests/cases/charz/eval_liberty_parser.py)."""

GARBLED = [
    ("missing_semicolon", "    area : 4.7952;\n", "    area : 4.7952\n"),
    ("missing_colon", "    area : 4.7952;\n", "    area 4.7952;\n"),
    ("stray_character", "      direction : \"input\";\n", "      direction : \"input\"; @\n"),
    ("unterminated_string", "      when : \"A\";\n", "      when : \"A;\n"),
    ("unbalanced_paren", "    pin (\"A\") {", "    pin (\"A\" {"),
    ("duplicate_attribute", "      direction : \"input\";\n",
     "      direction : \"input\";\n      direction : \"input\";\n"),
    ("unclosed_comment", " */\nlibrary", "\nlibrary"),
]

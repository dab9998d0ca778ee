"""Runners for the external programs amstick calls: one module per program, one rule for all of them.

amstick.tools.runner holds the rule (see its docstring); magic, netgen, ngspice, klayout, opensta and orfs are
the per-program wrappers; tcl/ holds the Tcl scripts they run, as files with @NAME@ placeholders
(amstick.tools.runner.script).
"""

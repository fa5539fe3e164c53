* cint1, extracted by Magic (synthetic test header, tests/cases/make_sheet_cases.py)
.subckt cint1 a b
.ends cint1

* cint1, extracted by Magic (synthetic test header, tests/cases/make_sheet_cases.py)

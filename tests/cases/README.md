# Test inputs

Own inputs of the tests in tests/. They are typed by hand, except the floor_*.txt files,
which tests/cases/floor_cases.py writes (`python3 tests/cases/floor_cases.py`). Those files
keep the exact wrdata form that benches/floor.sp writes, so they carry no header of their
own to say that they are generated. trim_codes_three.spice is typed in the form that
trim/search.py writes, so that a test can compare the two. The glitch_*.log files keep the
form of ngspice's logs of model/glitch.py's dip decks, and glitch_model_*.txt that of
model/tb_dip.sv's output.

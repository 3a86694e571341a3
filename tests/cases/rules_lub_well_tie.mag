magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< properties >>
string generated_by tests/rule_cases.tcl
<< ndiff >>
rect 0 0 200 200
<< nwell >>
rect 900 -200 1200 400
<< psubdiffcont >>
rect 1000 0 1032 200
rect 4200 0 4232 200
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< properties >>
string generated_by tests/rule_cases.tcl
<< ndiff >>
rect 0 0 200 200
<< nwell >>
rect -200 -200 400 400
<< psubdiffcont >>
rect 8000 0 8032 200
<< end >>

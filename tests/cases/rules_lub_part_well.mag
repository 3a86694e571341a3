magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< properties >>
string generated_by tests/rule_cases.tcl
<< ndiff >>
rect 0 0 200 200
<< nwell >>
rect -200 -200 100 400
<< psubdiffcont >>
rect 4080 0 4112 200
<< end >>

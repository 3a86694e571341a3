magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< properties >>
string generated_by tests/rule_cases.tcl
<< ndiff >>
rect 2000 0 2200 200
<< psubdiffcont >>
rect 3000 0 3032 200
rect -32 0 0 200
<< end >>

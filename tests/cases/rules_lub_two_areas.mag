magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< properties >>
string generated_by tests/rule_cases.tcl
<< nmos >>
rect 800 0 1000 200
<< ndiff >>
rect 2800 0 3000 200
<< psubdiffcont >>
rect -100 0 -68 6000
<< end >>

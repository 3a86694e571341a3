magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< properties >>
string generated_by tests/rule_cases.tcl
<< metal1 >>
rect 0 0 1000 80
rect 810 120 1800 160
<< end >>

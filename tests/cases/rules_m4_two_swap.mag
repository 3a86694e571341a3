magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< properties >>
string generated_by tests/rule_cases.tcl
<< metal4 >>
rect 0 -94 1000 -54
rect 0 130 1000 170
rect 0 0 1000 80
<< end >>

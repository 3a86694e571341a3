magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< properties >>
string generated_by tests/rule_cases.tcl
<< metal7 >>
rect 0 0 1100 12000
rect 2080 0 2480 10200
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< properties >>
string generated_by tests/rule_cases.tcl
<< metal3 >>
rect 0 0 2100 2400
rect 2210 0 2250 2200
<< end >>

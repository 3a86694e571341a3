magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< properties >>
string generated_by tests/rule_cases.tcl
<< metal2 >>
rect 0 0 80 1000
rect 126 0 166 1000
<< end >>

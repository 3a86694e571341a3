magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< properties >>
string generated_by tests/rule_cases.tcl
<< metal2 >>
rect 0 0 120 80
rect 160 0 280 80
rect 0 126 280 166
<< via1 >>
rect 120 0 160 80
<< end >>

magic
tech ihp-sg13g2
magscale 1 2
timestamp 0
<< properties >>
string generated_by tests/rule_cases.tcl
<< metal1 >>
rect 0 0 200 200
use core_pair core_pair_0
transform 1 0 0 0 1 0
box 0 0 10 10
<< end >>

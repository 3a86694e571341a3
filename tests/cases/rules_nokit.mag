magic
tech nokit
magscale 1 2
<< metal1 >>
rect 0 0 200 200
<< end >>

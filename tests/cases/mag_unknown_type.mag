magic
tech sky130A
magscale 1 2
timestamp 0
<< locali >>
rect 0 0 34 100
<< licon1 >>
rect 0 0 34 34
<< properties >>
string FIXED_BBOX 0 0 92 544
<< end >>

%!PS-Adobe-3.0
%%BoundingBox: 0 0 612 792
0 0 moveto 100 100 lineto stroke
showpage

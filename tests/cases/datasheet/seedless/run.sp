violet-chop offset
.option method=gear reltol=1e-3
.end

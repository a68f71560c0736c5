violet-chop offset
.option seed=3 method=gear reltol=1e-3
.end

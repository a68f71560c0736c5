violet-chop offset
.option seed=2 method=gear reltol=1e-3
.end

violet-chop offset
.option seed=1 method=gear reltol=1e-3
.end

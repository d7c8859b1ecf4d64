dipslope whole column, three conversions at 1x

.param slope8x=0
.include $ROOT/benches/conversions.spice
.end

dipslope whole column, three conversions at 8x

.param slope8x=1
.include $ROOT/benches/conversions.spice
.end

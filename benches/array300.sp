ottmatchline array300: the array bench at 300 MHz
.param period=3.333n
.include $ROOT/benches/array.inc
.end

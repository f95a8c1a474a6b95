ottmatchline array: reset, calibration, writes and the search pattern at 200 MHz
.param period=5n
.include $ROOT/benches/array.inc
.end

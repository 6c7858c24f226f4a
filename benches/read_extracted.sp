read access of the far word, both data values, on the extracted read column
.include $ROOT/build/spice/control.spice
.include $ROOT/build/spice/row_decoder.spice
.include $ROOT/build/spice/write_driver.spice
.include $ROOT/build/spice/data_latch.spice
.include $ROOT/build/spice/cal_mirror.spice
.include $ROOT/build/spice/leak_sensor.spice
.include $ROOT/build/spice/strongarm.spice
.include $ROOT/benches/read_path.inc
.include $ROOT/benches/stimulus/read.inc
.end

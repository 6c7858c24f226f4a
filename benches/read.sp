read access of the far word, both data values
.include $ROOT/benches/read_path.inc
.include $ROOT/benches/stimulus/read.inc
.end

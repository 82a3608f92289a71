.include $ROOT/bench/whole_run.inc
.include $ROOT/bench/logic_cosim.inc

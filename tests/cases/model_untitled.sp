.include $ROOT/tests/cases/model_block.inc
r1 a 0 1k
.end

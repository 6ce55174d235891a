Outer deck
.include $ROOT/tests/cases/model/inner.spice
R1 a 0 1k
.end

Deck that includes itself
.include $ROOT/tests/cases/model/loop.sp
.end

Deck with a missing include
.include $ROOT/tests/cases/model/no_such_file.spice
.end

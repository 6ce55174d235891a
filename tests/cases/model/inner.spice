* inner
.model clock d_source(input_file="$ROOT/build/rtl/clock.txt")

* included part of the agreement deck test
.model ctrl d_cosim simulation="$ROOT/build/cosim/timesar_cosim.so"

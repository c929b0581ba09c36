* deck test: leaf
.model search_logic d_cosim simulation="$ROOT/build/cosim/search.so"
cleaf b 0 1p

* deck test: first of two files that include each other
.inc deck_loop_b.spice

* deck test: second of two files that include each other
.inc deck_loop_a.spice

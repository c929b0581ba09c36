* deck test: middle
.INCLUDE $ROOT/tests/cases/deck_leaf.spice
rmiddle a b 1k

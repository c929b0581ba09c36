* deck test: an include that is not there
.include deck_nothing.spice
.end

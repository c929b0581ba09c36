* deck test: a file that includes itself
.include deck_self.sp
.end

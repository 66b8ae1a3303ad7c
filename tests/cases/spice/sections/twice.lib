* one section defined twice
.lib first
.param a = 1
.endl first
.LIB FIRST
.param a = 2
.ENDL FIRST

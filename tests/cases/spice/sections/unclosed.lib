* two sections, the second unclosed
.lib first
.param a = 1
.endl first
.lib second
.param b = 2

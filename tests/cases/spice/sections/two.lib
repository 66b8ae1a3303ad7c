* two sections
.lib first
.param a = 1
.endl first
.LIB second
  .param b = 2
.ENDL second

* one uniform random number from the session seed
.option num_threads=1
V1 a 0 1
R1 a 0 1k

.control
echo probearc begin p1
let r = sunif(0)
echo probearc p1 r = $&r
echo probearc end p1
quit
.endc
.end

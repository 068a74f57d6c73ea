* TAVIS budget test: <<count>> doubles held by ngspice
v1 a 0 1
r1 a 0 1k
.control
set num_threads=1
op
* Build the vector with compose and never name it in an expression. ngspice
* copies a vector it evaluates (let, length, indexing), which doubles the peak.
compose big start=0 stop=<<last>> step=1
echo "tavis p0 done"
.endc
.end

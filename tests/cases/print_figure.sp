Prints one figure, for the model runner's tests
.option num_threads=1
.param value=1.5
Vsource node 0 {value}
Rload node 0 1k
.control
op
let figure_v = v(node)
print figure_v
.endc
.end

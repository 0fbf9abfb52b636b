include = "signoff/lodecyc.toml"

[[bench]]
name = "cosim_count"
deck = "tests/cases/cosim_count.sp"
minutes = 10

[[spec]]
name = "cosim_count_sequence"
figure = "cosim_count.sequence_errors"
max = 0
about = "Sequence errors of the cosimulated controller in the directed run that once counted a clock edge twice"

[[bench]]
name = "cosim_count_ctrl"
deck = "tests/cases/cosim_count_ctrl.sp"
minutes = 5

[[spec]]
name = "cosim_count_ctrl_sequence"
figure = "cosim_count_ctrl.sequence_errors"
max = 0
about = "Sequence errors of the cosimulated controller alone with reltol at 1e-5, which put time points inside the input bridge's unknown band"

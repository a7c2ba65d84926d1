# Model run fifty times slower with the gain 1 limit

The first gain 1 limit in the model was a sixth-order clip of an expression that holds the input current, and with it the ddt of the input capacitance. The 100 ns comparison run of the model then took 157 s of CPU instead of 3 s, with 309,000 Newton iterations for 12,700 time points against 5,000 without the limit. OpenVAF cannot split a nonlinear function of an expression with ddt into its resistive and reactive parts, so the Jacobian was wrong.

The expression is now copied onto an inner node by a linear contribution, and the limit acts on that node's voltage. The run is back to 5,000 iterations.

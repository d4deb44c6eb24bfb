# d_cosim needs the full vvp file name

The first co-simulation deck named the compiled controller as `sim_args=["/tmp/.../t"]`, after the way the ngspice examples name their Icarus model. That run did not finish within ten minutes and was stopped. A rerun printed `Unable to open input file` and then `mismatched XSPICE/co-simulator input counts: 4/0`, and every output of the instance stayed low.

The Icarus shim hands the argument to vvp unchanged, so it must be the file that iverilog wrote, extension included. The decks therefore name `build/rtl/ctrl_cosim.vvp` in full:

```
.model ctrl_cosim d_cosim simulation="ivlng" sim_args=["/abs/path/build/rtl/ctrl_cosim.vvp"] delay=100p
```

With that name the port test deck ran in under a second, and the controller deck wrote `ctrl_trace.csv` with one line for every reference cycle. The same port test showed how d_cosim maps a module. Ports are taken in declaration order, inputs to the instance's input list and outputs to its output list, and each vector is taken most significant bit first.

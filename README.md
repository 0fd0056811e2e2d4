# MAYRO

MAYRO is an all-digital PLL on SKY130 that clocks our receiver's pipelined ADC at 300 to 400 MHz from a
50 MHz CMOS reference. A three-stage current-starved ring DCO runs at N times the reference (N = 12 to 16,
600 to 800 MHz), a TSPC divide-by-two gives the ADC clock its 50% duty cycle, and a tapered buffer drives
the ADC's clock tree. The phase detector is a switched-ring-oscillator TDC: a seven-stage ring that runs
fast through the window between the reference edge and the divider edge and slow outside it, so its phase
carries over from one reference cycle to the next and the quantisation error is shaped to first order.
The loop filter and control are synthesised SystemVerilog clocked by the reference.

```
ref_in --> refrx --ref--+--> pfd --win,sgn--> tdc_core --> tdc_count --TDC word--> logic (clk = ref)
                        |     ^ div                                               |  |
                        |     +---------------- mmd (12..16) <------+             |  | band[4:0] fine[9:0]
                        +--> sample clock, logic clock              |             |  | n[4:0] cal_fast cal_slow
bias --ibias--> dco, tdc_core                                       +-- dco <-----+--+
                                                                          +--> div2 --> outbuf --> adc_clk
```

## Results

RESULTS_TABLE

## Using it

Two commands cover the daily work:

```
make loop CORNER=tt    # the closed loop on transistors at one corner, with its figures
make test              # unit tests, then `signoff run` on every configuration in signoff/
```

`make netlist` turns the xschem leaf cells into SPICE under build/netlist/, and the other targets call it.
The leaf schematics are written by the scripts in xschem/generate/ (`make schematics`), which hold every
device size with its reason, so a size is changed there and not in the .sch file. `make logic` runs the
cocotb bench of the logic, `make flow` the OpenROAD flow, and `make plots` remakes the PNG plots in doc/.

The project needs these tools on the path: ngspice (with XSPICE and d_cosim), xschem, Icarus Verilog,
Yosys, OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`, the sky130A kit in `$PDK_ROOT`, Python 3 with
the packages in requirements.txt, and `signoff`, the sign-off tool that judges every row of the
specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. A last line of
`SIGNOFF OPEN` means that everything that failed stands in signoff/pending, which lists every figure not
yet met and every part not yet built.

## Layout of the tree

| Folder | Holds |
|---|---|
| xschem/ | leaf cells, one a file, and their generator scripts in xschem/generate/ |
| spice/ | hand SPICE above the leaves, one block a file |
| rtl/ | SystemVerilog of the logic |
| benches/ | ngspice decks and bench scripts |
| measure/ | phase error, duty cycle, spur and TDC measurement code |
| flow/ | OpenROAD configuration and constraints |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests and the cocotb bench of the logic |
| doc/ | datasheet, design review, failure notes and plots |

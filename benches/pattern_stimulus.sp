* pattern stimulus: written by benches/stimulus.py, do not edit

.param sense_step=2
.param stop_time=2.516250e-07
.param core_loads=1

* clocks, CLK the reference for read access
vclk_source clk_source 0 pwl(
+ 0 {0*vdd}
+ {5.850000e-10} {0*vdd}
+ {5.850000e-10+8.000e-11} {1*vdd}
+ {3.085000e-09} {1*vdd}
+ {3.085000e-09+8.000e-11} {0*vdd}
+ {5.585000e-09} {0*vdd}
+ {5.585000e-09+8.000e-11} {1*vdd}
+ {8.085000e-09} {1*vdd}
+ {8.085000e-09+8.000e-11} {0*vdd}
+ {1.058500e-08} {0*vdd}
+ {1.058500e-08+8.000e-11} {1*vdd}
+ {1.308500e-08} {1*vdd}
+ {1.308500e-08+8.000e-11} {0*vdd}
+ {1.558500e-08} {0*vdd}
+ {1.558500e-08+8.000e-11} {1*vdd}
+ {1.808500e-08} {1*vdd}
+ {1.808500e-08+8.000e-11} {0*vdd}
+ {2.058500e-08} {0*vdd}
+ {2.058500e-08+8.000e-11} {1*vdd}
+ {2.308500e-08} {1*vdd}
+ {2.308500e-08+8.000e-11} {0*vdd}
+ {2.558500e-08} {0*vdd}
+ {2.558500e-08+8.000e-11} {1*vdd}
+ {2.808500e-08} {1*vdd}
+ {2.808500e-08+8.000e-11} {0*vdd}
+ {3.058500e-08} {0*vdd}
+ {3.058500e-08+8.000e-11} {1*vdd}
+ {3.308500e-08} {1*vdd}
+ {3.308500e-08+8.000e-11} {0*vdd}
+ {3.558500e-08} {0*vdd}
+ {3.558500e-08+8.000e-11} {1*vdd}
+ {3.808500e-08} {1*vdd}
+ {3.808500e-08+8.000e-11} {0*vdd}
+ {4.058500e-08} {0*vdd}
+ {4.058500e-08+8.000e-11} {1*vdd}
+ {4.308500e-08} {1*vdd}
+ {4.308500e-08+8.000e-11} {0*vdd}
+ {4.558500e-08} {0*vdd}
+ {4.558500e-08+8.000e-11} {1*vdd}
+ {4.808500e-08} {1*vdd}
+ {4.808500e-08+8.000e-11} {0*vdd}
+ {5.058500e-08} {0*vdd}
+ {5.058500e-08+8.000e-11} {1*vdd}
+ {5.308500e-08} {1*vdd}
+ {5.308500e-08+8.000e-11} {0*vdd}
+ {5.558500e-08} {0*vdd}
+ {5.558500e-08+8.000e-11} {1*vdd}
+ {5.808500e-08} {1*vdd}
+ {5.808500e-08+8.000e-11} {0*vdd}
+ {6.058500e-08} {0*vdd}
+ {6.058500e-08+8.000e-11} {1*vdd}
+ {6.308500e-08} {1*vdd}
+ {6.308500e-08+8.000e-11} {0*vdd}
+ {6.558500e-08} {0*vdd}
+ {6.558500e-08+8.000e-11} {1*vdd}
+ {6.808500e-08} {1*vdd}
+ {6.808500e-08+8.000e-11} {0*vdd}
+ {7.058500e-08} {0*vdd}
+ {7.058500e-08+8.000e-11} {1*vdd}
+ {7.308500e-08} {1*vdd}
+ {7.308500e-08+8.000e-11} {0*vdd}
+ {7.558500e-08} {0*vdd}
+ {7.558500e-08+8.000e-11} {1*vdd}
+ {7.808500e-08} {1*vdd}
+ {7.808500e-08+8.000e-11} {0*vdd}
+ {8.058500e-08} {0*vdd}
+ {8.058500e-08+8.000e-11} {1*vdd}
+ {8.308500e-08} {1*vdd}
+ {8.308500e-08+8.000e-11} {0*vdd}
+ {8.558500e-08} {0*vdd}
+ {8.558500e-08+8.000e-11} {1*vdd}
+ {8.808500e-08} {1*vdd}
+ {8.808500e-08+8.000e-11} {0*vdd}
+ {9.058500e-08} {0*vdd}
+ {9.058500e-08+8.000e-11} {1*vdd}
+ {9.308500e-08} {1*vdd}
+ {9.308500e-08+8.000e-11} {0*vdd}
+ {9.558500e-08} {0*vdd}
+ {9.558500e-08+8.000e-11} {1*vdd}
+ {9.808500e-08} {1*vdd}
+ {9.808500e-08+8.000e-11} {0*vdd}
+ {1.005850e-07} {0*vdd}
+ {1.005850e-07+8.000e-11} {1*vdd}
+ {1.030850e-07} {1*vdd}
+ {1.030850e-07+8.000e-11} {0*vdd}
+ {1.055850e-07} {0*vdd}
+ {1.055850e-07+8.000e-11} {1*vdd}
+ {1.080850e-07} {1*vdd}
+ {1.080850e-07+8.000e-11} {0*vdd}
+ {1.105850e-07} {0*vdd}
+ {1.105850e-07+8.000e-11} {1*vdd}
+ {1.130850e-07} {1*vdd}
+ {1.130850e-07+8.000e-11} {0*vdd}
+ {1.155850e-07} {0*vdd}
+ {1.155850e-07+8.000e-11} {1*vdd}
+ {1.180850e-07} {1*vdd}
+ {1.180850e-07+8.000e-11} {0*vdd}
+ {1.205850e-07} {0*vdd}
+ {1.205850e-07+8.000e-11} {1*vdd}
+ {1.230850e-07} {1*vdd}
+ {1.230850e-07+8.000e-11} {0*vdd}
+ {1.255850e-07} {0*vdd}
+ {1.255850e-07+8.000e-11} {1*vdd}
+ {1.280850e-07} {1*vdd}
+ {1.280850e-07+8.000e-11} {0*vdd}
+ {1.305850e-07} {0*vdd}
+ {1.305850e-07+8.000e-11} {1*vdd}
+ {1.330850e-07} {1*vdd}
+ {1.330850e-07+8.000e-11} {0*vdd}
+ {1.355850e-07} {0*vdd}
+ {1.355850e-07+8.000e-11} {1*vdd}
+ {1.380850e-07} {1*vdd}
+ {1.380850e-07+8.000e-11} {0*vdd}
+ {1.405850e-07} {0*vdd}
+ {1.405850e-07+8.000e-11} {1*vdd}
+ {1.430850e-07} {1*vdd}
+ {1.430850e-07+8.000e-11} {0*vdd}
+ {1.455850e-07} {0*vdd}
+ {1.455850e-07+8.000e-11} {1*vdd}
+ {1.480850e-07} {1*vdd}
+ {1.480850e-07+8.000e-11} {0*vdd}
+ {1.505850e-07} {0*vdd}
+ {1.505850e-07+8.000e-11} {1*vdd}
+ {1.530850e-07} {1*vdd}
+ {1.530850e-07+8.000e-11} {0*vdd}
+ {1.555850e-07} {0*vdd}
+ {1.555850e-07+8.000e-11} {1*vdd}
+ {1.580850e-07} {1*vdd}
+ {1.580850e-07+8.000e-11} {0*vdd}
+ {1.605850e-07} {0*vdd}
+ {1.605850e-07+8.000e-11} {1*vdd}
+ {1.630850e-07} {1*vdd}
+ {1.630850e-07+8.000e-11} {0*vdd}
+ {1.655850e-07} {0*vdd}
+ {1.655850e-07+8.000e-11} {1*vdd}
+ {1.680850e-07} {1*vdd}
+ {1.680850e-07+8.000e-11} {0*vdd}
+ {1.705850e-07} {0*vdd}
+ {1.705850e-07+8.000e-11} {1*vdd}
+ {1.730850e-07} {1*vdd}
+ {1.730850e-07+8.000e-11} {0*vdd}
+ {1.755850e-07} {0*vdd}
+ {1.755850e-07+8.000e-11} {1*vdd}
+ {1.780850e-07} {1*vdd}
+ {1.780850e-07+8.000e-11} {0*vdd}
+ {1.805850e-07} {0*vdd}
+ {1.805850e-07+8.000e-11} {1*vdd}
+ {1.830850e-07} {1*vdd}
+ {1.830850e-07+8.000e-11} {0*vdd}
+ {1.855850e-07} {0*vdd}
+ {1.855850e-07+8.000e-11} {1*vdd}
+ {1.880850e-07} {1*vdd}
+ {1.880850e-07+8.000e-11} {0*vdd}
+ {1.905850e-07} {0*vdd}
+ {1.905850e-07+8.000e-11} {1*vdd}
+ {1.930850e-07} {1*vdd}
+ {1.930850e-07+8.000e-11} {0*vdd}
+ {1.955850e-07} {0*vdd}
+ {1.955850e-07+8.000e-11} {1*vdd}
+ {1.980850e-07} {1*vdd}
+ {1.980850e-07+8.000e-11} {0*vdd}
+ {2.005850e-07} {0*vdd}
+ {2.005850e-07+8.000e-11} {1*vdd}
+ {2.030850e-07} {1*vdd}
+ {2.030850e-07+8.000e-11} {0*vdd}
+ {2.055850e-07} {0*vdd}
+ {2.055850e-07+8.000e-11} {1*vdd}
+ {2.080850e-07} {1*vdd}
+ {2.080850e-07+8.000e-11} {0*vdd}
+ {2.105850e-07} {0*vdd}
+ {2.105850e-07+8.000e-11} {1*vdd}
+ {2.130850e-07} {1*vdd}
+ {2.130850e-07+8.000e-11} {0*vdd}
+ {2.155850e-07} {0*vdd}
+ {2.155850e-07+8.000e-11} {1*vdd}
+ {2.180850e-07} {1*vdd}
+ {2.180850e-07+8.000e-11} {0*vdd}
+ {2.205850e-07} {0*vdd}
+ {2.205850e-07+8.000e-11} {1*vdd}
+ {2.230850e-07} {1*vdd}
+ {2.230850e-07+8.000e-11} {0*vdd}
+ {2.255850e-07} {0*vdd}
+ {2.255850e-07+8.000e-11} {1*vdd}
+ {2.280850e-07} {1*vdd}
+ {2.280850e-07+8.000e-11} {0*vdd}
+ {2.305850e-07} {0*vdd}
+ {2.305850e-07+8.000e-11} {1*vdd}
+ {2.330850e-07} {1*vdd}
+ {2.330850e-07+8.000e-11} {0*vdd}
+ {2.355850e-07} {0*vdd}
+ {2.355850e-07+8.000e-11} {1*vdd}
+ {2.380850e-07} {1*vdd}
+ {2.380850e-07+8.000e-11} {0*vdd}
+ {2.405850e-07} {0*vdd}
+ {2.405850e-07+8.000e-11} {1*vdd}
+ {2.430850e-07} {1*vdd}
+ {2.430850e-07+8.000e-11} {0*vdd}
+ {2.455850e-07} {0*vdd}
+ {2.455850e-07+8.000e-11} {1*vdd}
+ {2.480850e-07} {1*vdd}
+ {2.480850e-07+8.000e-11} {0*vdd}
+ {2.505850e-07} {0*vdd}
+ {2.505850e-07+8.000e-11} {1*vdd}
+ {2.530850e-07} {1*vdd}
+ {2.530850e-07+8.000e-11} {0*vdd})
* In co-simulation clk8 feeds only the sequencer's input bridge, so it comes
* straight from the generator as a sine crossing vdd/2 on every step edge:
* a kit buffer's edges, or a pulse source's corners, doubled the run time.
vclk8_source clk8_source 0 sin({vdd/2} {vdd/2} 1.600000e+09 0 0 0)
vclk8_meter clk8_source clk8 0

* reset, released in the first CLK period
vrst_n_source rst_n_source 0 pwl(
+ 0 {0*vdd}
+ {1.600000e-10} {0*vdd}
+ {1.600000e-10+8.000e-11} {1*vdd})

* awake throughout
vsleep_source sleep_source 0 0

* synchronous inputs, zero hold after CLK
vce_source ce_source 0 pwl(
+ 0 {0*vdd}
+ {5.685000e-09} {0*vdd}
+ {5.685000e-09+8.000e-11} {1*vdd}
+ {2.456850e-07} {1*vdd}
+ {2.456850e-07+8.000e-11} {0*vdd})
vwe_source we_source 0 pwl(
+ 0 {0*vdd}
+ {5.685000e-09} {0*vdd}
+ {5.685000e-09+8.000e-11} {1*vdd}
+ {8.568500e-08} {1*vdd}
+ {8.568500e-08+8.000e-11} {0*vdd}
+ {1.256850e-07} {0*vdd}
+ {1.256850e-07+8.000e-11} {1*vdd}
+ {2.056850e-07} {1*vdd}
+ {2.056850e-07+8.000e-11} {0*vdd})
va0_source a0_source 0 pwl(
+ 0 {0*vdd}
+ {1.068500e-08} {0*vdd}
+ {1.068500e-08+8.000e-11} {1*vdd}
+ {1.568500e-08} {1*vdd}
+ {1.568500e-08+8.000e-11} {0*vdd}
+ {2.068500e-08} {0*vdd}
+ {2.068500e-08+8.000e-11} {1*vdd}
+ {2.568500e-08} {1*vdd}
+ {2.568500e-08+8.000e-11} {0*vdd}
+ {3.068500e-08} {0*vdd}
+ {3.068500e-08+8.000e-11} {1*vdd}
+ {3.568500e-08} {1*vdd}
+ {3.568500e-08+8.000e-11} {0*vdd}
+ {4.068500e-08} {0*vdd}
+ {4.068500e-08+8.000e-11} {1*vdd}
+ {4.568500e-08} {1*vdd}
+ {4.568500e-08+8.000e-11} {0*vdd}
+ {5.068500e-08} {0*vdd}
+ {5.068500e-08+8.000e-11} {1*vdd}
+ {5.568500e-08} {1*vdd}
+ {5.568500e-08+8.000e-11} {0*vdd}
+ {6.068500e-08} {0*vdd}
+ {6.068500e-08+8.000e-11} {1*vdd}
+ {6.568500e-08} {1*vdd}
+ {6.568500e-08+8.000e-11} {0*vdd}
+ {7.068500e-08} {0*vdd}
+ {7.068500e-08+8.000e-11} {1*vdd}
+ {7.568500e-08} {1*vdd}
+ {7.568500e-08+8.000e-11} {0*vdd}
+ {8.068500e-08} {0*vdd}
+ {8.068500e-08+8.000e-11} {1*vdd}
+ {8.568500e-08} {1*vdd}
+ {8.568500e-08+8.000e-11} {0*vdd}
+ {9.068500e-08} {0*vdd}
+ {9.068500e-08+8.000e-11} {1*vdd}
+ {9.568500e-08} {1*vdd}
+ {9.568500e-08+8.000e-11} {0*vdd}
+ {1.006850e-07} {0*vdd}
+ {1.006850e-07+8.000e-11} {1*vdd}
+ {1.056850e-07} {1*vdd}
+ {1.056850e-07+8.000e-11} {0*vdd}
+ {1.106850e-07} {0*vdd}
+ {1.106850e-07+8.000e-11} {1*vdd}
+ {1.156850e-07} {1*vdd}
+ {1.156850e-07+8.000e-11} {0*vdd}
+ {1.206850e-07} {0*vdd}
+ {1.206850e-07+8.000e-11} {1*vdd}
+ {1.256850e-07} {1*vdd}
+ {1.256850e-07+8.000e-11} {0*vdd}
+ {1.306850e-07} {0*vdd}
+ {1.306850e-07+8.000e-11} {1*vdd}
+ {1.356850e-07} {1*vdd}
+ {1.356850e-07+8.000e-11} {0*vdd}
+ {1.406850e-07} {0*vdd}
+ {1.406850e-07+8.000e-11} {1*vdd}
+ {1.456850e-07} {1*vdd}
+ {1.456850e-07+8.000e-11} {0*vdd}
+ {1.506850e-07} {0*vdd}
+ {1.506850e-07+8.000e-11} {1*vdd}
+ {1.556850e-07} {1*vdd}
+ {1.556850e-07+8.000e-11} {0*vdd}
+ {1.606850e-07} {0*vdd}
+ {1.606850e-07+8.000e-11} {1*vdd}
+ {1.656850e-07} {1*vdd}
+ {1.656850e-07+8.000e-11} {0*vdd}
+ {1.706850e-07} {0*vdd}
+ {1.706850e-07+8.000e-11} {1*vdd}
+ {1.756850e-07} {1*vdd}
+ {1.756850e-07+8.000e-11} {0*vdd}
+ {1.806850e-07} {0*vdd}
+ {1.806850e-07+8.000e-11} {1*vdd}
+ {1.856850e-07} {1*vdd}
+ {1.856850e-07+8.000e-11} {0*vdd}
+ {1.906850e-07} {0*vdd}
+ {1.906850e-07+8.000e-11} {1*vdd}
+ {1.956850e-07} {1*vdd}
+ {1.956850e-07+8.000e-11} {0*vdd}
+ {2.006850e-07} {0*vdd}
+ {2.006850e-07+8.000e-11} {1*vdd}
+ {2.056850e-07} {1*vdd}
+ {2.056850e-07+8.000e-11} {0*vdd}
+ {2.106850e-07} {0*vdd}
+ {2.106850e-07+8.000e-11} {1*vdd}
+ {2.156850e-07} {1*vdd}
+ {2.156850e-07+8.000e-11} {0*vdd}
+ {2.206850e-07} {0*vdd}
+ {2.206850e-07+8.000e-11} {1*vdd}
+ {2.256850e-07} {1*vdd}
+ {2.256850e-07+8.000e-11} {0*vdd}
+ {2.306850e-07} {0*vdd}
+ {2.306850e-07+8.000e-11} {1*vdd}
+ {2.356850e-07} {1*vdd}
+ {2.356850e-07+8.000e-11} {0*vdd}
+ {2.406850e-07} {0*vdd}
+ {2.406850e-07+8.000e-11} {1*vdd})
va1_source a1_source 0 pwl(
+ 0 {0*vdd}
+ {1.568500e-08} {0*vdd}
+ {1.568500e-08+8.000e-11} {1*vdd}
+ {2.568500e-08} {1*vdd}
+ {2.568500e-08+8.000e-11} {0*vdd}
+ {3.568500e-08} {0*vdd}
+ {3.568500e-08+8.000e-11} {1*vdd}
+ {4.568500e-08} {1*vdd}
+ {4.568500e-08+8.000e-11} {0*vdd}
+ {5.568500e-08} {0*vdd}
+ {5.568500e-08+8.000e-11} {1*vdd}
+ {6.568500e-08} {1*vdd}
+ {6.568500e-08+8.000e-11} {0*vdd}
+ {7.568500e-08} {0*vdd}
+ {7.568500e-08+8.000e-11} {1*vdd}
+ {8.568500e-08} {1*vdd}
+ {8.568500e-08+8.000e-11} {0*vdd}
+ {9.568500e-08} {0*vdd}
+ {9.568500e-08+8.000e-11} {1*vdd}
+ {1.056850e-07} {1*vdd}
+ {1.056850e-07+8.000e-11} {0*vdd}
+ {1.156850e-07} {0*vdd}
+ {1.156850e-07+8.000e-11} {1*vdd}
+ {1.256850e-07} {1*vdd}
+ {1.256850e-07+8.000e-11} {0*vdd}
+ {1.356850e-07} {0*vdd}
+ {1.356850e-07+8.000e-11} {1*vdd}
+ {1.456850e-07} {1*vdd}
+ {1.456850e-07+8.000e-11} {0*vdd}
+ {1.556850e-07} {0*vdd}
+ {1.556850e-07+8.000e-11} {1*vdd}
+ {1.656850e-07} {1*vdd}
+ {1.656850e-07+8.000e-11} {0*vdd}
+ {1.756850e-07} {0*vdd}
+ {1.756850e-07+8.000e-11} {1*vdd}
+ {1.856850e-07} {1*vdd}
+ {1.856850e-07+8.000e-11} {0*vdd}
+ {1.956850e-07} {0*vdd}
+ {1.956850e-07+8.000e-11} {1*vdd}
+ {2.056850e-07} {1*vdd}
+ {2.056850e-07+8.000e-11} {0*vdd}
+ {2.156850e-07} {0*vdd}
+ {2.156850e-07+8.000e-11} {1*vdd}
+ {2.256850e-07} {1*vdd}
+ {2.256850e-07+8.000e-11} {0*vdd}
+ {2.356850e-07} {0*vdd}
+ {2.356850e-07+8.000e-11} {1*vdd})
va2_source a2_source 0 pwl(
+ 0 {0*vdd}
+ {1.568500e-08} {0*vdd}
+ {1.568500e-08+8.000e-11} {1*vdd}
+ {2.568500e-08} {1*vdd}
+ {2.568500e-08+8.000e-11} {0*vdd}
+ {3.568500e-08} {0*vdd}
+ {3.568500e-08+8.000e-11} {1*vdd}
+ {4.568500e-08} {1*vdd}
+ {4.568500e-08+8.000e-11} {0*vdd}
+ {5.568500e-08} {0*vdd}
+ {5.568500e-08+8.000e-11} {1*vdd}
+ {6.568500e-08} {1*vdd}
+ {6.568500e-08+8.000e-11} {0*vdd}
+ {7.568500e-08} {0*vdd}
+ {7.568500e-08+8.000e-11} {1*vdd}
+ {8.568500e-08} {1*vdd}
+ {8.568500e-08+8.000e-11} {0*vdd}
+ {9.568500e-08} {0*vdd}
+ {9.568500e-08+8.000e-11} {1*vdd}
+ {1.056850e-07} {1*vdd}
+ {1.056850e-07+8.000e-11} {0*vdd}
+ {1.156850e-07} {0*vdd}
+ {1.156850e-07+8.000e-11} {1*vdd}
+ {1.256850e-07} {1*vdd}
+ {1.256850e-07+8.000e-11} {0*vdd}
+ {1.356850e-07} {0*vdd}
+ {1.356850e-07+8.000e-11} {1*vdd}
+ {1.456850e-07} {1*vdd}
+ {1.456850e-07+8.000e-11} {0*vdd}
+ {1.556850e-07} {0*vdd}
+ {1.556850e-07+8.000e-11} {1*vdd}
+ {1.656850e-07} {1*vdd}
+ {1.656850e-07+8.000e-11} {0*vdd}
+ {1.756850e-07} {0*vdd}
+ {1.756850e-07+8.000e-11} {1*vdd}
+ {1.856850e-07} {1*vdd}
+ {1.856850e-07+8.000e-11} {0*vdd}
+ {1.956850e-07} {0*vdd}
+ {1.956850e-07+8.000e-11} {1*vdd}
+ {2.056850e-07} {1*vdd}
+ {2.056850e-07+8.000e-11} {0*vdd}
+ {2.156850e-07} {0*vdd}
+ {2.156850e-07+8.000e-11} {1*vdd}
+ {2.256850e-07} {1*vdd}
+ {2.256850e-07+8.000e-11} {0*vdd}
+ {2.356850e-07} {0*vdd}
+ {2.356850e-07+8.000e-11} {1*vdd})
va3_source a3_source 0 pwl(
+ 0 {0*vdd}
+ {1.568500e-08} {0*vdd}
+ {1.568500e-08+8.000e-11} {1*vdd}
+ {2.568500e-08} {1*vdd}
+ {2.568500e-08+8.000e-11} {0*vdd}
+ {3.568500e-08} {0*vdd}
+ {3.568500e-08+8.000e-11} {1*vdd}
+ {4.568500e-08} {1*vdd}
+ {4.568500e-08+8.000e-11} {0*vdd}
+ {5.568500e-08} {0*vdd}
+ {5.568500e-08+8.000e-11} {1*vdd}
+ {6.568500e-08} {1*vdd}
+ {6.568500e-08+8.000e-11} {0*vdd}
+ {7.568500e-08} {0*vdd}
+ {7.568500e-08+8.000e-11} {1*vdd}
+ {8.568500e-08} {1*vdd}
+ {8.568500e-08+8.000e-11} {0*vdd}
+ {9.568500e-08} {0*vdd}
+ {9.568500e-08+8.000e-11} {1*vdd}
+ {1.056850e-07} {1*vdd}
+ {1.056850e-07+8.000e-11} {0*vdd}
+ {1.156850e-07} {0*vdd}
+ {1.156850e-07+8.000e-11} {1*vdd}
+ {1.256850e-07} {1*vdd}
+ {1.256850e-07+8.000e-11} {0*vdd}
+ {1.356850e-07} {0*vdd}
+ {1.356850e-07+8.000e-11} {1*vdd}
+ {1.456850e-07} {1*vdd}
+ {1.456850e-07+8.000e-11} {0*vdd}
+ {1.556850e-07} {0*vdd}
+ {1.556850e-07+8.000e-11} {1*vdd}
+ {1.656850e-07} {1*vdd}
+ {1.656850e-07+8.000e-11} {0*vdd}
+ {1.756850e-07} {0*vdd}
+ {1.756850e-07+8.000e-11} {1*vdd}
+ {1.856850e-07} {1*vdd}
+ {1.856850e-07+8.000e-11} {0*vdd}
+ {1.956850e-07} {0*vdd}
+ {1.956850e-07+8.000e-11} {1*vdd}
+ {2.056850e-07} {1*vdd}
+ {2.056850e-07+8.000e-11} {0*vdd}
+ {2.156850e-07} {0*vdd}
+ {2.156850e-07+8.000e-11} {1*vdd}
+ {2.256850e-07} {1*vdd}
+ {2.256850e-07+8.000e-11} {0*vdd}
+ {2.356850e-07} {0*vdd}
+ {2.356850e-07+8.000e-11} {1*vdd})
va4_source a4_source 0 pwl(
+ 0 {0*vdd}
+ {2.568500e-08} {0*vdd}
+ {2.568500e-08+8.000e-11} {1*vdd}
+ {4.568500e-08} {1*vdd}
+ {4.568500e-08+8.000e-11} {0*vdd}
+ {6.568500e-08} {0*vdd}
+ {6.568500e-08+8.000e-11} {1*vdd}
+ {8.568500e-08} {1*vdd}
+ {8.568500e-08+8.000e-11} {0*vdd}
+ {1.056850e-07} {0*vdd}
+ {1.056850e-07+8.000e-11} {1*vdd}
+ {1.256850e-07} {1*vdd}
+ {1.256850e-07+8.000e-11} {0*vdd}
+ {1.456850e-07} {0*vdd}
+ {1.456850e-07+8.000e-11} {1*vdd}
+ {1.656850e-07} {1*vdd}
+ {1.656850e-07+8.000e-11} {0*vdd}
+ {1.856850e-07} {0*vdd}
+ {1.856850e-07+8.000e-11} {1*vdd}
+ {2.056850e-07} {1*vdd}
+ {2.056850e-07+8.000e-11} {0*vdd}
+ {2.256850e-07} {0*vdd}
+ {2.256850e-07+8.000e-11} {1*vdd})
vdin0_source din0_source 0 pwl(
+ 0 {0*vdd}
+ {1.568500e-08} {0*vdd}
+ {1.568500e-08+8.000e-11} {1*vdd}
+ {2.568500e-08} {1*vdd}
+ {2.568500e-08+8.000e-11} {0*vdd}
+ {3.068500e-08} {0*vdd}
+ {3.068500e-08+8.000e-11} {1*vdd}
+ {3.568500e-08} {1*vdd}
+ {3.568500e-08+8.000e-11} {0*vdd}
+ {4.068500e-08} {0*vdd}
+ {4.068500e-08+8.000e-11} {1*vdd}
+ {4.568500e-08} {1*vdd}
+ {4.568500e-08+8.000e-11} {0*vdd}
+ {5.568500e-08} {0*vdd}
+ {5.568500e-08+8.000e-11} {1*vdd}
+ {6.568500e-08} {1*vdd}
+ {6.568500e-08+8.000e-11} {0*vdd}
+ {7.068500e-08} {0*vdd}
+ {7.068500e-08+8.000e-11} {1*vdd}
+ {7.568500e-08} {1*vdd}
+ {7.568500e-08+8.000e-11} {0*vdd}
+ {8.068500e-08} {0*vdd}
+ {8.068500e-08+8.000e-11} {1*vdd}
+ {8.568500e-08} {1*vdd}
+ {8.568500e-08+8.000e-11} {0*vdd}
+ {1.256850e-07} {0*vdd}
+ {1.256850e-07+8.000e-11} {1*vdd}
+ {1.356850e-07} {1*vdd}
+ {1.356850e-07+8.000e-11} {0*vdd}
+ {1.456850e-07} {0*vdd}
+ {1.456850e-07+8.000e-11} {1*vdd}
+ {1.506850e-07} {1*vdd}
+ {1.506850e-07+8.000e-11} {0*vdd}
+ {1.556850e-07} {0*vdd}
+ {1.556850e-07+8.000e-11} {1*vdd}
+ {1.606850e-07} {1*vdd}
+ {1.606850e-07+8.000e-11} {0*vdd}
+ {1.656850e-07} {0*vdd}
+ {1.656850e-07+8.000e-11} {1*vdd}
+ {1.756850e-07} {1*vdd}
+ {1.756850e-07+8.000e-11} {0*vdd}
+ {1.856850e-07} {0*vdd}
+ {1.856850e-07+8.000e-11} {1*vdd}
+ {1.906850e-07} {1*vdd}
+ {1.906850e-07+8.000e-11} {0*vdd}
+ {1.956850e-07} {0*vdd}
+ {1.956850e-07+8.000e-11} {1*vdd}
+ {2.006850e-07} {1*vdd}
+ {2.006850e-07+8.000e-11} {0*vdd})
vdin1_source din1_source 0 pwl(
+ 0 {0*vdd}
+ {5.685000e-09} {0*vdd}
+ {5.685000e-09+8.000e-11} {1*vdd}
+ {2.068500e-08} {1*vdd}
+ {2.068500e-08+8.000e-11} {0*vdd}
+ {2.568500e-08} {0*vdd}
+ {2.568500e-08+8.000e-11} {1*vdd}
+ {3.568500e-08} {1*vdd}
+ {3.568500e-08+8.000e-11} {0*vdd}
+ {4.068500e-08} {0*vdd}
+ {4.068500e-08+8.000e-11} {1*vdd}
+ {6.068500e-08} {1*vdd}
+ {6.068500e-08+8.000e-11} {0*vdd}
+ {6.568500e-08} {0*vdd}
+ {6.568500e-08+8.000e-11} {1*vdd}
+ {7.568500e-08} {1*vdd}
+ {7.568500e-08+8.000e-11} {0*vdd}
+ {8.068500e-08} {0*vdd}
+ {8.068500e-08+8.000e-11} {1*vdd}
+ {8.568500e-08} {1*vdd}
+ {8.568500e-08+8.000e-11} {0*vdd}
+ {1.406850e-07} {0*vdd}
+ {1.406850e-07+8.000e-11} {1*vdd}
+ {1.456850e-07} {1*vdd}
+ {1.456850e-07+8.000e-11} {0*vdd}
+ {1.556850e-07} {0*vdd}
+ {1.556850e-07+8.000e-11} {1*vdd}
+ {1.606850e-07} {1*vdd}
+ {1.606850e-07+8.000e-11} {0*vdd}
+ {1.806850e-07} {0*vdd}
+ {1.806850e-07+8.000e-11} {1*vdd}
+ {1.856850e-07} {1*vdd}
+ {1.856850e-07+8.000e-11} {0*vdd}
+ {1.956850e-07} {0*vdd}
+ {1.956850e-07+8.000e-11} {1*vdd}
+ {2.006850e-07} {1*vdd}
+ {2.006850e-07+8.000e-11} {0*vdd})
vdin2_source din2_source 0 pwl(
+ 0 {0*vdd}
+ {1.068500e-08} {0*vdd}
+ {1.068500e-08+8.000e-11} {1*vdd}
+ {2.068500e-08} {1*vdd}
+ {2.068500e-08+8.000e-11} {0*vdd}
+ {3.568500e-08} {0*vdd}
+ {3.568500e-08+8.000e-11} {1*vdd}
+ {4.068500e-08} {1*vdd}
+ {4.068500e-08+8.000e-11} {0*vdd}
+ {5.068500e-08} {0*vdd}
+ {5.068500e-08+8.000e-11} {1*vdd}
+ {6.068500e-08} {1*vdd}
+ {6.068500e-08+8.000e-11} {0*vdd}
+ {7.568500e-08} {0*vdd}
+ {7.568500e-08+8.000e-11} {1*vdd}
+ {8.068500e-08} {1*vdd}
+ {8.068500e-08+8.000e-11} {0*vdd}
+ {1.256850e-07} {0*vdd}
+ {1.256850e-07+8.000e-11} {1*vdd}
+ {1.306850e-07} {1*vdd}
+ {1.306850e-07+8.000e-11} {0*vdd}
+ {1.406850e-07} {0*vdd}
+ {1.406850e-07+8.000e-11} {1*vdd}
+ {1.556850e-07} {1*vdd}
+ {1.556850e-07+8.000e-11} {0*vdd}
+ {1.606850e-07} {0*vdd}
+ {1.606850e-07+8.000e-11} {1*vdd}
+ {1.706850e-07} {1*vdd}
+ {1.706850e-07+8.000e-11} {0*vdd}
+ {1.806850e-07} {0*vdd}
+ {1.806850e-07+8.000e-11} {1*vdd}
+ {1.956850e-07} {1*vdd}
+ {1.956850e-07+8.000e-11} {0*vdd}
+ {2.006850e-07} {0*vdd}
+ {2.006850e-07+8.000e-11} {1*vdd}
+ {2.056850e-07} {1*vdd}
+ {2.056850e-07+8.000e-11} {0*vdd})
vdin3_source din3_source 0 pwl(
+ 0 {0*vdd}
+ {5.685000e-09} {0*vdd}
+ {5.685000e-09+8.000e-11} {1*vdd}
+ {1.068500e-08} {1*vdd}
+ {1.068500e-08+8.000e-11} {0*vdd}
+ {1.568500e-08} {0*vdd}
+ {1.568500e-08+8.000e-11} {1*vdd}
+ {2.068500e-08} {1*vdd}
+ {2.068500e-08+8.000e-11} {0*vdd}
+ {3.068500e-08} {0*vdd}
+ {3.068500e-08+8.000e-11} {1*vdd}
+ {3.568500e-08} {1*vdd}
+ {3.568500e-08+8.000e-11} {0*vdd}
+ {4.568500e-08} {0*vdd}
+ {4.568500e-08+8.000e-11} {1*vdd}
+ {5.068500e-08} {1*vdd}
+ {5.068500e-08+8.000e-11} {0*vdd}
+ {5.568500e-08} {0*vdd}
+ {5.568500e-08+8.000e-11} {1*vdd}
+ {6.068500e-08} {1*vdd}
+ {6.068500e-08+8.000e-11} {0*vdd}
+ {7.068500e-08} {0*vdd}
+ {7.068500e-08+8.000e-11} {1*vdd}
+ {7.568500e-08} {1*vdd}
+ {7.568500e-08+8.000e-11} {0*vdd}
+ {1.306850e-07} {0*vdd}
+ {1.306850e-07+8.000e-11} {1*vdd}
+ {1.356850e-07} {1*vdd}
+ {1.356850e-07+8.000e-11} {0*vdd}
+ {1.406850e-07} {0*vdd}
+ {1.406850e-07+8.000e-11} {1*vdd}
+ {1.506850e-07} {1*vdd}
+ {1.506850e-07+8.000e-11} {0*vdd}
+ {1.556850e-07} {0*vdd}
+ {1.556850e-07+8.000e-11} {1*vdd}
+ {1.656850e-07} {1*vdd}
+ {1.656850e-07+8.000e-11} {0*vdd}
+ {1.706850e-07} {0*vdd}
+ {1.706850e-07+8.000e-11} {1*vdd}
+ {1.756850e-07} {1*vdd}
+ {1.756850e-07+8.000e-11} {0*vdd}
+ {1.806850e-07} {0*vdd}
+ {1.806850e-07+8.000e-11} {1*vdd}
+ {1.906850e-07} {1*vdd}
+ {1.906850e-07+8.000e-11} {0*vdd}
+ {1.956850e-07} {0*vdd}
+ {1.956850e-07+8.000e-11} {1*vdd}
+ {2.056850e-07} {1*vdd}
+ {2.056850e-07+8.000e-11} {0*vdd})
vdin4_source din4_source 0 pwl(
+ 0 {0*vdd}
+ {5.685000e-09} {0*vdd}
+ {5.685000e-09+8.000e-11} {1*vdd}
+ {1.568500e-08} {1*vdd}
+ {1.568500e-08+8.000e-11} {0*vdd}
+ {2.068500e-08} {0*vdd}
+ {2.068500e-08+8.000e-11} {1*vdd}
+ {3.068500e-08} {1*vdd}
+ {3.068500e-08+8.000e-11} {0*vdd}
+ {4.068500e-08} {0*vdd}
+ {4.068500e-08+8.000e-11} {1*vdd}
+ {5.568500e-08} {1*vdd}
+ {5.568500e-08+8.000e-11} {0*vdd}
+ {6.068500e-08} {0*vdd}
+ {6.068500e-08+8.000e-11} {1*vdd}
+ {7.068500e-08} {1*vdd}
+ {7.068500e-08+8.000e-11} {0*vdd}
+ {8.068500e-08} {0*vdd}
+ {8.068500e-08+8.000e-11} {1*vdd}
+ {8.568500e-08} {1*vdd}
+ {8.568500e-08+8.000e-11} {0*vdd}
+ {1.356850e-07} {0*vdd}
+ {1.356850e-07+8.000e-11} {1*vdd}
+ {1.406850e-07} {1*vdd}
+ {1.406850e-07+8.000e-11} {0*vdd}
+ {1.506850e-07} {0*vdd}
+ {1.506850e-07+8.000e-11} {1*vdd}
+ {1.606850e-07} {1*vdd}
+ {1.606850e-07+8.000e-11} {0*vdd}
+ {1.756850e-07} {0*vdd}
+ {1.756850e-07+8.000e-11} {1*vdd}
+ {1.806850e-07} {1*vdd}
+ {1.806850e-07+8.000e-11} {0*vdd}
+ {1.906850e-07} {0*vdd}
+ {1.906850e-07+8.000e-11} {1*vdd}
+ {2.006850e-07} {1*vdd}
+ {2.006850e-07+8.000e-11} {0*vdd})
vdin5_source din5_source 0 pwl(
+ 0 {0*vdd}
+ {1.068500e-08} {0*vdd}
+ {1.068500e-08+8.000e-11} {1*vdd}
+ {1.568500e-08} {1*vdd}
+ {1.568500e-08+8.000e-11} {0*vdd}
+ {2.068500e-08} {0*vdd}
+ {2.068500e-08+8.000e-11} {1*vdd}
+ {2.568500e-08} {1*vdd}
+ {2.568500e-08+8.000e-11} {0*vdd}
+ {3.068500e-08} {0*vdd}
+ {3.068500e-08+8.000e-11} {1*vdd}
+ {4.068500e-08} {1*vdd}
+ {4.068500e-08+8.000e-11} {0*vdd}
+ {5.068500e-08} {0*vdd}
+ {5.068500e-08+8.000e-11} {1*vdd}
+ {5.568500e-08} {1*vdd}
+ {5.568500e-08+8.000e-11} {0*vdd}
+ {6.068500e-08} {0*vdd}
+ {6.068500e-08+8.000e-11} {1*vdd}
+ {6.568500e-08} {1*vdd}
+ {6.568500e-08+8.000e-11} {0*vdd}
+ {7.068500e-08} {0*vdd}
+ {7.068500e-08+8.000e-11} {1*vdd}
+ {8.068500e-08} {1*vdd}
+ {8.068500e-08+8.000e-11} {0*vdd}
+ {1.256850e-07} {0*vdd}
+ {1.256850e-07+8.000e-11} {1*vdd}
+ {1.306850e-07} {1*vdd}
+ {1.306850e-07+8.000e-11} {0*vdd}
+ {1.356850e-07} {0*vdd}
+ {1.356850e-07+8.000e-11} {1*vdd}
+ {1.406850e-07} {1*vdd}
+ {1.406850e-07+8.000e-11} {0*vdd}
+ {1.456850e-07} {0*vdd}
+ {1.456850e-07+8.000e-11} {1*vdd}
+ {1.506850e-07} {1*vdd}
+ {1.506850e-07+8.000e-11} {0*vdd}
+ {1.606850e-07} {0*vdd}
+ {1.606850e-07+8.000e-11} {1*vdd}
+ {1.706850e-07} {1*vdd}
+ {1.706850e-07+8.000e-11} {0*vdd}
+ {1.756850e-07} {0*vdd}
+ {1.756850e-07+8.000e-11} {1*vdd}
+ {1.806850e-07} {1*vdd}
+ {1.806850e-07+8.000e-11} {0*vdd}
+ {1.856850e-07} {0*vdd}
+ {1.856850e-07+8.000e-11} {1*vdd}
+ {1.906850e-07} {1*vdd}
+ {1.906850e-07+8.000e-11} {0*vdd}
+ {2.006850e-07} {0*vdd}
+ {2.006850e-07+8.000e-11} {1*vdd}
+ {2.056850e-07} {1*vdd}
+ {2.056850e-07+8.000e-11} {0*vdd})
vdin6_source din6_source 0 pwl(
+ 0 {0*vdd}
+ {5.685000e-09} {0*vdd}
+ {5.685000e-09+8.000e-11} {1*vdd}
+ {1.068500e-08} {1*vdd}
+ {1.068500e-08+8.000e-11} {0*vdd}
+ {2.068500e-08} {0*vdd}
+ {2.068500e-08+8.000e-11} {1*vdd}
+ {3.068500e-08} {1*vdd}
+ {3.068500e-08+8.000e-11} {0*vdd}
+ {3.568500e-08} {0*vdd}
+ {3.568500e-08+8.000e-11} {1*vdd}
+ {4.068500e-08} {1*vdd}
+ {4.068500e-08+8.000e-11} {0*vdd}
+ {4.568500e-08} {0*vdd}
+ {4.568500e-08+8.000e-11} {1*vdd}
+ {5.068500e-08} {1*vdd}
+ {5.068500e-08+8.000e-11} {0*vdd}
+ {6.068500e-08} {0*vdd}
+ {6.068500e-08+8.000e-11} {1*vdd}
+ {7.068500e-08} {1*vdd}
+ {7.068500e-08+8.000e-11} {0*vdd}
+ {7.568500e-08} {0*vdd}
+ {7.568500e-08+8.000e-11} {1*vdd}
+ {8.068500e-08} {1*vdd}
+ {8.068500e-08+8.000e-11} {0*vdd}
+ {1.306850e-07} {0*vdd}
+ {1.306850e-07+8.000e-11} {1*vdd}
+ {1.406850e-07} {1*vdd}
+ {1.406850e-07+8.000e-11} {0*vdd}
+ {1.506850e-07} {0*vdd}
+ {1.506850e-07+8.000e-11} {1*vdd}
+ {1.556850e-07} {1*vdd}
+ {1.556850e-07+8.000e-11} {0*vdd}
+ {1.606850e-07} {0*vdd}
+ {1.606850e-07+8.000e-11} {1*vdd}
+ {1.656850e-07} {1*vdd}
+ {1.656850e-07+8.000e-11} {0*vdd}
+ {1.706850e-07} {0*vdd}
+ {1.706850e-07+8.000e-11} {1*vdd}
+ {1.806850e-07} {1*vdd}
+ {1.806850e-07+8.000e-11} {0*vdd}
+ {1.906850e-07} {0*vdd}
+ {1.906850e-07+8.000e-11} {1*vdd}
+ {1.956850e-07} {1*vdd}
+ {1.956850e-07+8.000e-11} {0*vdd}
+ {2.006850e-07} {0*vdd}
+ {2.006850e-07+8.000e-11} {1*vdd}
+ {2.056850e-07} {1*vdd}
+ {2.056850e-07+8.000e-11} {0*vdd})
vdin7_source din7_source 0 pwl(
+ 0 {0*vdd}
+ {2.568500e-08} {0*vdd}
+ {2.568500e-08+8.000e-11} {1*vdd}
+ {3.068500e-08} {1*vdd}
+ {3.068500e-08+8.000e-11} {0*vdd}
+ {3.568500e-08} {0*vdd}
+ {3.568500e-08+8.000e-11} {1*vdd}
+ {4.568500e-08} {1*vdd}
+ {4.568500e-08+8.000e-11} {0*vdd}
+ {6.568500e-08} {0*vdd}
+ {6.568500e-08+8.000e-11} {1*vdd}
+ {7.068500e-08} {1*vdd}
+ {7.068500e-08+8.000e-11} {0*vdd}
+ {7.568500e-08} {0*vdd}
+ {7.568500e-08+8.000e-11} {1*vdd}
+ {8.568500e-08} {1*vdd}
+ {8.568500e-08+8.000e-11} {0*vdd}
+ {1.256850e-07} {0*vdd}
+ {1.256850e-07+8.000e-11} {1*vdd}
+ {1.456850e-07} {1*vdd}
+ {1.456850e-07+8.000e-11} {0*vdd}
+ {1.506850e-07} {0*vdd}
+ {1.506850e-07+8.000e-11} {1*vdd}
+ {1.556850e-07} {1*vdd}
+ {1.556850e-07+8.000e-11} {0*vdd}
+ {1.656850e-07} {0*vdd}
+ {1.656850e-07+8.000e-11} {1*vdd}
+ {1.856850e-07} {1*vdd}
+ {1.856850e-07+8.000e-11} {0*vdd}
+ {1.906850e-07} {0*vdd}
+ {1.906850e-07+8.000e-11} {1*vdd}
+ {1.956850e-07} {1*vdd}
+ {1.956850e-07+8.000e-11} {0*vdd})

* static sense_step pins
vsense_step0_source sense_step0_source 0 {vdd*(sense_step-2-2*floor((sense_step-2)/2))}
vsense_step1_source sense_step1_source 0 {vdd*floor((sense_step-2)/2)}

* initial cell and output latch contents
.ic v(xsram.xcore.xcell_0_0_q)={1*vdd} v(xsram.xcore.xcell_0_0_qb)={0*vdd}
.ic v(xsram.xcore.xcell_0_1_q)={1*vdd} v(xsram.xcore.xcell_0_1_qb)={0*vdd}
.ic v(xsram.xcore.xcell_0_2_q)={0*vdd} v(xsram.xcore.xcell_0_2_qb)={1*vdd}
.ic v(xsram.xcore.xcell_0_3_q)={0*vdd} v(xsram.xcore.xcell_0_3_qb)={1*vdd}
.ic v(xsram.xcore.xcell_0_4_q)={1*vdd} v(xsram.xcore.xcell_0_4_qb)={0*vdd}
.ic v(xsram.xcore.xcell_0_5_q)={0*vdd} v(xsram.xcore.xcell_0_5_qb)={1*vdd}
.ic v(xsram.xcore.xcell_0_6_q)={0*vdd} v(xsram.xcore.xcell_0_6_qb)={1*vdd}
.ic v(xsram.xcore.xcell_0_7_q)={1*vdd} v(xsram.xcore.xcell_0_7_qb)={0*vdd}
.ic v(xsram.xcore.xcell_0_8_q)={0*vdd} v(xsram.xcore.xcell_0_8_qb)={1*vdd}
.ic v(xsram.xcore.xcell_0_9_q)={0*vdd} v(xsram.xcore.xcell_0_9_qb)={1*vdd}
.ic v(xsram.xcore.xcell_0_10_q)={1*vdd} v(xsram.xcore.xcell_0_10_qb)={0*vdd}
.ic v(xsram.xcore.xcell_0_11_q)={0*vdd} v(xsram.xcore.xcell_0_11_qb)={1*vdd}
.ic v(xsram.xcore.xcell_0_12_q)={0*vdd} v(xsram.xcore.xcell_0_12_qb)={1*vdd}
.ic v(xsram.xcore.xcell_0_13_q)={1*vdd} v(xsram.xcore.xcell_0_13_qb)={0*vdd}
.ic v(xsram.xcore.xcell_0_14_q)={1*vdd} v(xsram.xcore.xcell_0_14_qb)={0*vdd}
.ic v(xsram.xcore.xcell_0_15_q)={1*vdd} v(xsram.xcore.xcell_0_15_qb)={0*vdd}
.ic v(xsram.xcore.xcell_7_0_q)={0*vdd} v(xsram.xcore.xcell_7_0_qb)={1*vdd}
.ic v(xsram.xcore.xcell_7_1_q)={0*vdd} v(xsram.xcore.xcell_7_1_qb)={1*vdd}
.ic v(xsram.xcore.xcell_7_2_q)={0*vdd} v(xsram.xcore.xcell_7_2_qb)={1*vdd}
.ic v(xsram.xcore.xcell_7_3_q)={1*vdd} v(xsram.xcore.xcell_7_3_qb)={0*vdd}
.ic v(xsram.xcore.xcell_7_4_q)={0*vdd} v(xsram.xcore.xcell_7_4_qb)={1*vdd}
.ic v(xsram.xcore.xcell_7_5_q)={1*vdd} v(xsram.xcore.xcell_7_5_qb)={0*vdd}
.ic v(xsram.xcore.xcell_7_6_q)={0*vdd} v(xsram.xcore.xcell_7_6_qb)={1*vdd}
.ic v(xsram.xcore.xcell_7_7_q)={1*vdd} v(xsram.xcore.xcell_7_7_qb)={0*vdd}
.ic v(xsram.xcore.xcell_7_8_q)={1*vdd} v(xsram.xcore.xcell_7_8_qb)={0*vdd}
.ic v(xsram.xcore.xcell_7_9_q)={0*vdd} v(xsram.xcore.xcell_7_9_qb)={1*vdd}
.ic v(xsram.xcore.xcell_7_10_q)={1*vdd} v(xsram.xcore.xcell_7_10_qb)={0*vdd}
.ic v(xsram.xcore.xcell_7_11_q)={0*vdd} v(xsram.xcore.xcell_7_11_qb)={1*vdd}
.ic v(xsram.xcore.xcell_7_12_q)={1*vdd} v(xsram.xcore.xcell_7_12_qb)={0*vdd}
.ic v(xsram.xcore.xcell_7_13_q)={0*vdd} v(xsram.xcore.xcell_7_13_qb)={1*vdd}
.ic v(xsram.xcore.xcell_7_14_q)={1*vdd} v(xsram.xcore.xcell_7_14_qb)={0*vdd}
.ic v(xsram.xcore.xcell_7_15_q)={1*vdd} v(xsram.xcore.xcell_7_15_qb)={0*vdd}
.ic v(xsram.xcore.xcell_8_0_q)={1*vdd} v(xsram.xcore.xcell_8_0_qb)={0*vdd}
.ic v(xsram.xcore.xcell_8_1_q)={0*vdd} v(xsram.xcore.xcell_8_1_qb)={1*vdd}
.ic v(xsram.xcore.xcell_8_2_q)={0*vdd} v(xsram.xcore.xcell_8_2_qb)={1*vdd}
.ic v(xsram.xcore.xcell_8_3_q)={0*vdd} v(xsram.xcore.xcell_8_3_qb)={1*vdd}
.ic v(xsram.xcore.xcell_8_4_q)={1*vdd} v(xsram.xcore.xcell_8_4_qb)={0*vdd}
.ic v(xsram.xcore.xcell_8_5_q)={1*vdd} v(xsram.xcore.xcell_8_5_qb)={0*vdd}
.ic v(xsram.xcore.xcell_8_6_q)={1*vdd} v(xsram.xcore.xcell_8_6_qb)={0*vdd}
.ic v(xsram.xcore.xcell_8_7_q)={0*vdd} v(xsram.xcore.xcell_8_7_qb)={1*vdd}
.ic v(xsram.xcore.xcell_8_8_q)={0*vdd} v(xsram.xcore.xcell_8_8_qb)={1*vdd}
.ic v(xsram.xcore.xcell_8_9_q)={1*vdd} v(xsram.xcore.xcell_8_9_qb)={0*vdd}
.ic v(xsram.xcore.xcell_8_10_q)={1*vdd} v(xsram.xcore.xcell_8_10_qb)={0*vdd}
.ic v(xsram.xcore.xcell_8_11_q)={0*vdd} v(xsram.xcore.xcell_8_11_qb)={1*vdd}
.ic v(xsram.xcore.xcell_8_12_q)={0*vdd} v(xsram.xcore.xcell_8_12_qb)={1*vdd}
.ic v(xsram.xcore.xcell_8_13_q)={1*vdd} v(xsram.xcore.xcell_8_13_qb)={0*vdd}
.ic v(xsram.xcore.xcell_8_14_q)={0*vdd} v(xsram.xcore.xcell_8_14_qb)={1*vdd}
.ic v(xsram.xcore.xcell_8_15_q)={1*vdd} v(xsram.xcore.xcell_8_15_qb)={0*vdd}
.ic v(xsram.xcore.xcell_15_0_q)={1*vdd} v(xsram.xcore.xcell_15_0_qb)={0*vdd}
.ic v(xsram.xcore.xcell_15_1_q)={0*vdd} v(xsram.xcore.xcell_15_1_qb)={1*vdd}
.ic v(xsram.xcore.xcell_15_2_q)={1*vdd} v(xsram.xcore.xcell_15_2_qb)={0*vdd}
.ic v(xsram.xcore.xcell_15_3_q)={0*vdd} v(xsram.xcore.xcell_15_3_qb)={1*vdd}
.ic v(xsram.xcore.xcell_15_4_q)={0*vdd} v(xsram.xcore.xcell_15_4_qb)={1*vdd}
.ic v(xsram.xcore.xcell_15_5_q)={1*vdd} v(xsram.xcore.xcell_15_5_qb)={0*vdd}
.ic v(xsram.xcore.xcell_15_6_q)={1*vdd} v(xsram.xcore.xcell_15_6_qb)={0*vdd}
.ic v(xsram.xcore.xcell_15_7_q)={1*vdd} v(xsram.xcore.xcell_15_7_qb)={0*vdd}
.ic v(xsram.xcore.xcell_15_8_q)={1*vdd} v(xsram.xcore.xcell_15_8_qb)={0*vdd}
.ic v(xsram.xcore.xcell_15_9_q)={0*vdd} v(xsram.xcore.xcell_15_9_qb)={1*vdd}
.ic v(xsram.xcore.xcell_15_10_q)={0*vdd} v(xsram.xcore.xcell_15_10_qb)={1*vdd}
.ic v(xsram.xcore.xcell_15_11_q)={1*vdd} v(xsram.xcore.xcell_15_11_qb)={0*vdd}
.ic v(xsram.xcore.xcell_15_12_q)={0*vdd} v(xsram.xcore.xcell_15_12_qb)={1*vdd}
.ic v(xsram.xcore.xcell_15_13_q)={1*vdd} v(xsram.xcore.xcell_15_13_qb)={0*vdd}
.ic v(xsram.xcore.xcell_15_14_q)={0*vdd} v(xsram.xcore.xcell_15_14_qb)={1*vdd}
.ic v(xsram.xcore.xcell_15_15_q)={0*vdd} v(xsram.xcore.xcell_15_15_qb)={1*vdd}
.ic v(xsram.xio.xlatch0.hold)=0 v(xsram.xio.xlatch0.hold_b)={vdd}
.ic v(xsram.xio.xlatch1.hold)=0 v(xsram.xio.xlatch1.hold_b)={vdd}
.ic v(xsram.xio.xlatch2.hold)=0 v(xsram.xio.xlatch2.hold_b)={vdd}
.ic v(xsram.xio.xlatch3.hold)=0 v(xsram.xio.xlatch3.hold_b)={vdd}
.ic v(xsram.xio.xlatch4.hold)=0 v(xsram.xio.xlatch4.hold_b)={vdd}
.ic v(xsram.xio.xlatch5.hold)=0 v(xsram.xio.xlatch5.hold_b)={vdd}
.ic v(xsram.xio.xlatch6.hold)=0 v(xsram.xio.xlatch6.hold_b)={vdd}
.ic v(xsram.xio.xlatch7.hold)=0 v(xsram.xio.xlatch7.hold_b)={vdd}

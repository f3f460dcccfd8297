namespace eval hebal::char {
    # Slews are 20-80 % times in ns and loads are in fF. step caps the transient step, and limit
    # bounds the wait for the output after the input edge. capacitance is the point, as 1-based
    # indices into the slews and loads, where the input charge is taken.
    variable corners {
        tt_025C_0v50 {
            process tt vdd 0.5 temp 25
            slews {2 5 12 30 75 190 480}
            loads {0.5 1 2 4 8 16 32}
            step 1e-9 limit 20e-6
            capacitance {4 4}
        }
        tt_025C_1v80 {
            process tt vdd 1.8 temp 25
            slews {0.005 0.012 0.03 0.075 0.19 0.48 1.2}
            loads {0.5 1 2 4 8 16 32}
            step 10e-12 limit 20e-9
            capacitance {4 4}
        }
    }

    # The specify delays of the Verilog models are the entries of the typical 0.5 V Liberty at
    # this slew and load, a fanout-of-four INV_1 stage.
    variable specify {corner tt_025C_0v50 slew 75 load 8}

    # The output is taken as settled at 99.5 % of its swing, where the transient stops.
    variable settled 0.995

    # A spread of input capacitance between the switching and the holding side states over
    # this ratio leaves no single value within 1.35 times of both.
    variable spread [expr {1.35 * 1.35}]
}


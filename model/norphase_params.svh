// norphase model parameters at tt
// Written by benches/model.tcl from the block runs of the model bench. Do not edit by hand.
// Copied to model/ by make model-params for the sequencer testbench.
localparam real VDD = 1.2;
localparam real R_HIGH = 3.02381;
localparam real R_LOW = 1.32349;
localparam real DIODE_V = -0.918877;
localparam real DIODE_TIME = 0.356714;
localparam real RISE_DELAY = 1.1852;
localparam real RISE_SLOPE = 0.987896;
localparam real RISE_CURRENT = 0.057342;
localparam real FALL_DELAY = 0.8752;
localparam real FALL_SLOPE = -0.481183;
localparam real FALL_CURRENT = 0.172027;
localparam real GATE_CHARGE = 0.0522598;
localparam real MODULATOR_GAIN = 1.5659;
localparam real MODULATOR_ZERO = 0.209245;
localparam real COMPARATOR_DELAY = 1.8451;
localparam real ON_DELAY = 2.2671;
localparam real AMP_GAIN = 6574.84;
localparam real AMP_GBW_MHZ = 143.067;
localparam real CONTROLLER_UA = 682.266;

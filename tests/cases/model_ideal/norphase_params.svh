// norphase model parameters of an ideal stage, for tests/model.test
// Lossless switches, no reverse conduction, no delays and no drive or controller power. The
// amplifier is too slow to move COMP within a run, so the loop is open and COMP sets the duty.
localparam real VDD = 1.2;
localparam real R_HIGH = 0.0;
localparam real R_LOW = 0.0;
localparam real DIODE_V = -0.7;
localparam real DIODE_TIME = 0.0;
localparam real RISE_DELAY = 0.0;
localparam real RISE_SLOPE = 0.0;
localparam real RISE_CURRENT = 0.0;
localparam real FALL_DELAY = 0.0;
localparam real FALL_SLOPE = 0.0;
localparam real FALL_CURRENT = 0.0;
localparam real GATE_CHARGE = 0.0;
localparam real ON_DELAY = 0.0;
localparam real COMPARATOR_DELAY = 0.0;
localparam real MODULATOR_GAIN = 0.25;
localparam real MODULATOR_ZERO = -0.5;
localparam real AMP_GAIN = 10000.0;
localparam real AMP_GBW_MHZ = 1.0e-6;
localparam real CONTROLLER_UA = 0.0;

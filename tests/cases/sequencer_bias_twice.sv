// test sequencer with the bias count given twice
    localparam int BIAS_CYCLES    = 24;
    localparam int BIAS_CYCLES    = 32;

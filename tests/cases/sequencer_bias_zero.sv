// test sequencer with a zero bias count
    localparam int BIAS_CYCLES    = 0;

// test sequencer with the bias count as an expression
    localparam int BIAS_CYCLES    = SETTLE_CYCLES * 2;

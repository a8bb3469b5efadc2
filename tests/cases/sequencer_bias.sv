// test sequencer with a bias count of 24 among other counts
    localparam int SETTLE_CYCLES  = 8;
    // localparam int BIAS_CYCLES = 99;
    localparam int BIAS_CYCLES    = 24;
    localparam int BIAS_CYCLES_MAX = 2048;
    localparam int WINDOW_CYCLES  = 32;

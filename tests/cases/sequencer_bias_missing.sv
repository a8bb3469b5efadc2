// test sequencer without a bias count
    localparam int SETTLE_CYCLES  = 8;

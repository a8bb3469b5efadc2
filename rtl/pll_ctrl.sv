// ============================================================================
// pll_ctrl.sv : sequencer, band search, lock, duty trim, registers
// ============================================================================

module pll_ctrl (
    input  logic            ref_clk,
    input  logic            rst_n,

    // APB
    input  logic            psel,
    input  logic            penable,
    input  logic            pwrite,
    input  logic [7:0]      paddr,
    input  logic [31:0]     pwdata,
    output logic [31:0]     prdata,
    output logic            pready,
    output logic            pslverr,

    // From pll_core
    input  logic            div_clk,
    input  logic            win,
    input  logic            dout,

    // To pll_core
    output logic            en,
    output logic            bias_fast,
    output logic            vctl_hold,
    output logic [1:0]      hold_sel,
    output logic [2:0]      band,
    output logic [3:0]      icp,
    output logic [1:0]      msel,
    output logic [7:0][4:0] trim,
    output logic [2:0]      dsel,
    output logic            chop,

    // Status
    output logic            lock,
    output logic            ready,
    output logic            cal_fail
);

`include "pump_codes.svh"

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------
    localparam int BIAS_CYCLES    = 16;
    localparam int SETTLE_CYCLES  = 8;
    localparam int WINDOW_CYCLES  = 32;
    localparam int TARGET_COUNT   = 32;
    localparam int LOCK_CYCLES    = 64;
    localparam int MISS_LIMIT     = 4;
    localparam int LOCK_TIMEOUT   = 1024;
    localparam int RUNAWAY_CYCLES = 3;
    localparam int RETRY_LIMIT    = 3;
    localparam int REF_LOSS_LIMIT = 8;
    localparam int TRIM_SETTLE    = 256;
    localparam int TRIM_SAMPLES   = 64;
    localparam int SAMPLE_BITS    = $clog2(TRIM_SAMPLES);

    localparam logic [1:0] HOLD_MID  = 2'd0;
    localparam logic [1:0] HOLD_LOW  = 2'd1;
    localparam logic [1:0] HOLD_HIGH = 2'd2;

    localparam logic [7:0] ADDR_CTRL    = 8'h00;
    localparam logic [7:0] ADDR_STATUS  = 8'h04;
    localparam logic [7:0] ADDR_PUMP    = 8'h08;
    localparam logic [7:0] ADDR_TRIM_LO = 8'h0C;
    localparam logic [7:0] ADDR_TRIM_HI = 8'h10;
    localparam logic [7:0] ADDR_COUNT   = 8'h14;

    typedef enum logic [3:0] {
        S_IDLE,
        S_BIAS,
        S_SEARCH,
        S_NEIGHBOUR,
        S_RELEASE,
        S_ACQUIRE,
        S_LOCKED,
        S_FAIL
    } state_t;

    typedef enum logic [2:0] {
        T_IDLE,
        T_SETTLE,
        T_SAMPLE,
        T_DONE
    } trim_state_t;

    // ------------------------------------------------------------------------
    // Reset synchronisers
    // ------------------------------------------------------------------------
    logic ref_rst_meta, ref_rst_n;
    logic div_rst_meta, div_rst_n;

    always_ff @(posedge ref_clk or negedge rst_n)
        if (!rst_n) {ref_rst_n, ref_rst_meta} <= 2'b00;
        else        {ref_rst_n, ref_rst_meta} <= {ref_rst_meta, 1'b1};

    always_ff @(posedge div_clk or negedge rst_n)
        if (!rst_n) {div_rst_n, div_rst_meta} <= 2'b00;
        else        {div_rst_n, div_rst_meta} <= {div_rst_meta, 1'b1};

    // ------------------------------------------------------------------------
    // div_clk domain: Gray counter and reference-loss detector
    // ------------------------------------------------------------------------
    logic [7:0] div_count, div_gray;
    logic [3:0] ref_cycles, ref_gray, ref_gray_meta, ref_gray_sync, ref_gray_last;
    logic [3:0] ref_miss;
    logic       ref_lost, lost_ack, ack_meta, ack_sync;
    logic       ref_seen;

    assign ref_seen = ref_gray_sync != ref_gray_last;

    // The count is two nibbles, and the carry into the upper one is
    // registered a cycle ahead, while the lower one reads 14. An 8-bit
    // increment maps to a chain of eight half adders, which misses 2.0 GHz at
    // the slow corner under the sign-off derate.
    logic [7:0] div_next;
    logic       div_carry;

    assign div_next = {div_count[7:4] + {3'd0, div_carry}, div_count[3:0] + 4'd1};

    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) begin
            div_count <= '0;
            div_gray  <= '0;
            div_carry <= 1'b0;
        end else begin
            div_count <= div_next;
            div_gray  <= div_next ^ (div_next >> 1);
            div_carry <= div_count[3:0] == 4'd14;
        end

    // A 4-bit Gray count of reference cycles crosses over instead of a toggle,
    // because a div_clk slower than the reference can alias a toggle into a
    // frozen value. The count freezes only for a div_clk period that is a
    // multiple of 16 reference periods.
    always_ff @(posedge div_clk or negedge div_rst_n)
        if (!div_rst_n) begin
            ref_gray_meta <= '0;
            ref_gray_sync <= '0;
            ref_gray_last <= '0;
            ack_meta      <= 1'b0;
            ack_sync      <= 1'b0;
            ref_miss      <= '0;
            ref_lost      <= 1'b0;
        end else begin
            ref_gray_meta <= ref_gray;
            ref_gray_sync <= ref_gray_meta;
            ref_gray_last <= ref_gray_sync;
            {ack_sync, ack_meta} <= {ack_meta, lost_ack};

            if (ref_seen)
                ref_miss <= '0;
            else if (ref_miss != 4'(REF_LOSS_LIMIT))
                ref_miss <= ref_miss + 4'd1;

            if (!ref_lost && !ref_seen && ref_miss == 4'(REF_LOSS_LIMIT - 1))
                ref_lost <= 1'b1;
            else if (ref_lost && ack_sync && ref_seen)
                ref_lost <= 1'b0;
        end

    // ------------------------------------------------------------------------
    // ref_clk domain: crossings
    // ------------------------------------------------------------------------
    logic [7:0] gray_meta, gray_sync, div_binary, div_last, cycle_count;
    logic       lost_meta, lost_sync;
    logic       win_meta, win_sync;
    logic       dout_meta, dout_sync;

    for (genvar i = 0; i < 8; i++) begin : gray_to_binary
        assign div_binary[i] = ^gray_sync[7:i];
    end

    assign cycle_count = div_binary - div_last;

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            gray_meta  <= '0;
            gray_sync  <= '0;
            div_last   <= '0;
            ref_cycles <= '0;
            ref_gray   <= '0;
            lost_meta  <= 1'b0;
            lost_sync  <= 1'b0;
            lost_ack   <= 1'b0;
            win_meta   <= 1'b0;
            win_sync   <= 1'b0;
            dout_meta  <= 1'b0;
            dout_sync  <= 1'b0;
        end else begin
            gray_meta  <= div_gray;
            gray_sync  <= gray_meta;
            div_last   <= div_binary;
            ref_cycles <= ref_cycles + 4'd1;
            ref_gray   <= (ref_cycles + 4'd1) ^ ((ref_cycles + 4'd1) >> 1);
            lost_ack   <= lost_sync;
            {lost_sync, lost_meta} <= {lost_meta, ref_lost};
            {win_sync, win_meta}   <= {win_meta, win};
            {dout_sync, dout_meta} <= {dout_meta, dout};
        end

    // ------------------------------------------------------------------------
    // Registers
    // ------------------------------------------------------------------------
    logic [1:0]       msel_reg;
    logic [3:0][3:0]  pump_code;
    logic             restart;
    logic [7:0]       last_count;
    logic [2:0]       fail_cause;
    logic             apb_write, apb_setup;
    logic [31:0]      read_value;
    logic             read_error;

    state_t           state;
    trim_state_t      trim_state;
    logic             lock_reg, ready_reg;
    logic [2:0]       band_reg;
    logic [1:0]       retries;

    // Read data is registered in every cycle that does not complete a
    // transfer, and pready is held low for one cycle after the reset
    // synchroniser releases, so a read that starts in reset returns live data.
    assign apb_write = psel && penable && pwrite && pready;
    assign apb_setup = psel && !(penable && pready);

    always_comb begin
        read_value = '0;
        read_error = 1'b0;
        case (paddr)
            ADDR_CTRL:    read_value = {30'd0, msel_reg};
            ADDR_STATUS:  read_value = {19'd0, retries, fail_cause, 1'b0, band_reg,
                                        lost_sync, cal_fail, ready_reg, lock_reg};
            ADDR_PUMP:    read_value = {16'd0, pump_code[3], pump_code[2], pump_code[1], pump_code[0]};
            ADDR_TRIM_LO: read_value = {2'd0, trim[5], trim[4], trim[3], trim[2], trim[1], trim[0]};
            ADDR_TRIM_HI: read_value = {22'd0, trim[7], trim[6]};
            ADDR_COUNT:   read_value = {24'd0, last_count};
            default:      read_error = 1'b1;
        endcase
    end

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            msel_reg     <= 2'd3;
            pump_code[0] <= PUMP_CODE_N12;
            pump_code[1] <= PUMP_CODE_N14;
            pump_code[2] <= PUMP_CODE_N16;
            pump_code[3] <= PUMP_CODE_N18;
            restart      <= 1'b0;
            prdata       <= '0;
            pslverr      <= 1'b0;
            pready       <= 1'b0;
        end else begin
            restart <= 1'b0;
            pready  <= 1'b1;
            if (apb_setup) begin
                prdata  <= pwrite ? 32'd0 : read_value;
                pslverr <= read_error;
            end
            if (apb_write)
                case (paddr)
                    ADDR_CTRL: begin
                        msel_reg <= pwdata[1:0];
                        restart  <= 1'b1;
                    end
                    ADDR_PUMP: begin
                        pump_code[0] <= pwdata[3:0];
                        pump_code[1] <= pwdata[7:4];
                        pump_code[2] <= pwdata[11:8];
                        pump_code[3] <= pwdata[15:12];
                    end
                    default: ;
                endcase
        end

    // ------------------------------------------------------------------------
    // Sequencer: bias, band search, acquisition, lock
    // ------------------------------------------------------------------------
    logic [10:0] timer;
    logic        counting;
    logic [7:0]  window_start, window_count;
    logic [1:0]  search_bit;
    logic        last_fast;
    logic [1:0]  hold_sel_reg;
    logic        hold_reg, en_reg, bypass_reg;
    logic [3:0]  icp_reg;
    logic [6:0]  good_cycles;
    logic [2:0]  miss_cycles;
    logic signed [3:0] slip_offset, slip_next, slip_low, slip_high;
    logic        slip;
    logic [2:0]  regain;
    logic [3:0]  regain_sum, regain_next;
    logic        runaway, search_again;
    logic        window_end;
    logic        fast;
    logic        fail_search, fail_lock, fail_trim;

    assign window_count = div_binary - window_start;
    assign window_end   = counting && timer == 11'(WINDOW_CYCLES - 1);
    assign fast         = window_count >= 8'(TARGET_COUNT);

    // In lock the running difference between the div_clk and ref_clk counts
    // wobbles between two adjacent values, because the Gray count changes
    // right at the sampling edge. Which two depends on the side the first
    // sample fell on, so the offset is held against the lowest and highest
    // values seen since it was cleared, not against zero. A spread of two
    // or more is a slip.
    assign slip_next = slip_offset + $signed({1'b0, cycle_count[2:0]}) - 4'sd1;
    assign slip      = cycle_count > 8'd3 || slip_next > slip_low + 4'sd1 || slip_next < slip_high - 4'sd1;

    // A ring carried past the turn of its tuning curve gains on the reference
    // by only 1 to 3% (0.3 to 0.8 cycle a count window), so the runaway is
    // read from the div_clk cycles gained since the running difference was
    // last at its lowest, not from one window. Counting whole edges can add
    // a cycle, and a healthy acquisition regains less than one.
    assign regain_sum   = {1'b0, regain} + (cycle_count > 8'd3 ? 4'd3 : cycle_count[3:0]);
    assign regain_next  = regain_sum == 4'd0 ? 4'd0 : regain_sum - 4'd1;
    assign runaway      = regain_next >= 4'(RUNAWAY_CYCLES);
    assign search_again = runaway || timer == 11'(LOCK_TIMEOUT - 1);

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            state        <= S_IDLE;
            timer        <= '0;
            counting     <= 1'b0;
            window_start <= '0;
            search_bit   <= '0;
            last_fast    <= 1'b0;
            last_count   <= '0;
            band_reg     <= 3'd4;
            hold_sel_reg <= HOLD_MID;
            hold_reg     <= 1'b1;
            en_reg       <= 1'b0;
            bypass_reg   <= 1'b0;
            icp_reg      <= '0;
            good_cycles  <= '0;
            miss_cycles  <= '0;
            slip_offset  <= '0;
            slip_low     <= '0;
            slip_high    <= '0;
            lock_reg     <= 1'b0;
            regain       <= '0;
            retries      <= '0;
            fail_search  <= 1'b0;
            fail_lock    <= 1'b0;
        end else if (restart || lost_sync) begin
            state        <= S_BIAS;
            timer        <= '0;
            counting     <= 1'b0;
            band_reg     <= 3'd4;
            hold_sel_reg <= HOLD_MID;
            hold_reg     <= 1'b1;
            en_reg       <= 1'b1;
            bypass_reg   <= bypass_reg || !en_reg;
            icp_reg      <= '0;
            lock_reg     <= 1'b0;
            retries      <= '0;
            fail_search  <= 1'b0;
            fail_lock    <= 1'b0;
        end else begin
            timer <= timer + 11'd1;

            case (state)
                S_IDLE: begin
                    state      <= S_BIAS;
                    en_reg     <= 1'b1;
                    bypass_reg <= 1'b1;
                    timer      <= '0;
                end

                // The bias filter bypasses close with en only, since a restart
                // finds the bias lines settled. They open as the count ends,
                // a settle time ahead of the first count window.
                S_BIAS:
                    if (timer == 11'(BIAS_CYCLES - 1)) begin
                        state      <= S_SEARCH;
                        bypass_reg <= 1'b0;
                        band_reg   <= 3'd4;
                        search_bit <= 2'd2;
                        timer      <= '0;
                    end

                // Higher band codes are slower, so a count at or above the
                // target keeps the trial bit.
                S_SEARCH:
                    if (!counting) begin
                        if (timer == 11'(SETTLE_CYCLES - 1)) begin
                            counting     <= 1'b1;
                            window_start <= div_binary;
                            timer        <= '0;
                        end
                    end else if (window_end) begin
                        counting    <= 1'b0;
                        timer       <= '0;
                        last_fast   <= fast;
                        last_count  <= window_count;
                        if (!fast)
                            band_reg[search_bit] <= 1'b0;
                        if (search_bit == 2'd0) begin
                            state <= S_NEIGHBOUR;
                            if (fast && band_reg == 3'd7) begin
                                hold_sel_reg <= HOLD_HIGH;
                            end else if (fast) begin
                                band_reg <= band_reg + 3'd1;
                            end else begin
                                band_reg[0] <= 1'b0;
                            end
                        end else begin
                            search_bit                  <= search_bit - 2'd1;
                            band_reg[search_bit - 2'd1] <= 1'b1;
                        end
                    end

                // Of the last pair the slower band is kept, whose count at vmid
                // is below the target, so the loop locks below vmid where the
                // tuning curve is steep at every corner. Band 7 has no slower
                // neighbour, so its window is taken at the slow end of the
                // control window, and band 0 gets a second window at the fast
                // end when it is still slow at vmid.
                S_NEIGHBOUR:
                    if (!counting) begin
                        if (timer == 11'(SETTLE_CYCLES - 1)) begin
                            counting     <= 1'b1;
                            window_start <= div_binary;
                            timer        <= '0;
                        end
                    end else if (window_end) begin
                        counting   <= 1'b0;
                        timer      <= '0;
                        last_count <= window_count;
                        if (hold_sel_reg == HOLD_MID && band_reg == 3'd0 && !fast) begin
                            hold_sel_reg <= HOLD_LOW;
                        end else if ((hold_sel_reg == HOLD_HIGH && window_count > 8'(TARGET_COUNT)) ||
                                     (hold_sel_reg == HOLD_LOW && !fast)) begin
                            hold_sel_reg <= HOLD_MID;
                            fail_search  <= 1'b1;
                            state        <= S_FAIL;
                        end else begin
                            hold_sel_reg <= HOLD_MID;
                            state        <= S_RELEASE;
                            if (hold_sel_reg == HOLD_MID && !last_fast)
                                band_reg <= band_reg + 3'd1;
                        end
                    end

                // Back to vmid on the chosen band before the pump starts
                S_RELEASE:
                    if (timer == 11'(SETTLE_CYCLES - 1)) begin
                        state       <= S_ACQUIRE;
                        hold_reg    <= 1'b0;
                        timer       <= '0;
                        good_cycles <= '0;
                        miss_cycles <= '0;
                        slip_offset <= '0;
                        slip_low    <= '0;
                        slip_high   <= '0;
                        regain      <= '0;
                    end

                S_ACQUIRE: begin
                    icp_reg <= pump_code[msel_reg];
                    if (slip) begin
                        slip_offset <= '0;
                        slip_low    <= '0;
                        slip_high   <= '0;
                    end else begin
                        slip_offset <= slip_next;
                        if (slip_next < slip_low)  slip_low  <= slip_next;
                        if (slip_next > slip_high) slip_high <= slip_next;
                    end
                    if (!win_sync || slip)
                        good_cycles <= '0;
                    else if (good_cycles == 7'(LOCK_CYCLES - 1)) begin
                        state       <= S_LOCKED;
                        lock_reg    <= 1'b1;
                        miss_cycles <= '0;
                        slip_offset <= '0;
                        slip_low    <= '0;
                        slip_high   <= '0;
                    end else
                        good_cycles <= good_cycles + 7'd1;

                    regain <= regain_next[2:0];

                    // Runaway or time-out: search again from band 4 with vctl
                    // held at vmid, a bounded number of times
                    if (search_again) begin
                        lock_reg     <= 1'b0;
                        hold_reg     <= 1'b1;
                        icp_reg      <= '0;
                        hold_sel_reg <= HOLD_MID;
                        timer        <= '0;
                        if (retries == 2'(RETRY_LIMIT)) begin
                            state     <= S_FAIL;
                            fail_lock <= 1'b1;
                        end else begin
                            state      <= S_SEARCH;
                            retries    <= retries + 2'd1;
                            counting   <= 1'b0;
                            band_reg   <= 3'd4;
                            search_bit <= 2'd2;
                        end
                    end
                end

                S_LOCKED: begin
                    icp_reg     <= pump_code[msel_reg];
                    slip_offset <= slip_next;
                    if (slip_next < slip_low)  slip_low  <= slip_next;
                    if (slip_next > slip_high) slip_high <= slip_next;
                    miss_cycles <= win_sync ? 3'd0 : miss_cycles + 3'd1;
                    if (slip || (!win_sync && miss_cycles == 3'(MISS_LIMIT - 1))) begin
                        state       <= S_ACQUIRE;
                        lock_reg    <= 1'b0;
                        timer       <= '0;
                        good_cycles <= '0;
                        slip_offset <= '0;
                        slip_low    <= '0;
                        slip_high   <= '0;
                        regain      <= '0;
                    end
                end

                S_FAIL: begin
                    hold_reg <= 1'b1;
                    icp_reg  <= '0;
                    timer    <= '0;
                end

                default: state <= S_IDLE;
            endcase
        end

    // ------------------------------------------------------------------------
    // Duty trim: two successive approximations per phase, one in each chop
    // state, averaged
    // ------------------------------------------------------------------------
    // Each pass stops where the detector trips, one comparator offset to
    // either side of 50%, so the mean of the two codes cancels the offset.
    // A tie inside one chopped majority would keep the bit and leave the
    // whole offset in the code.
    logic [2:0]  trim_phase;
    logic        trim_pass;
    logic [2:0]  trim_bit;
    logic [4:0]  trim_code;
    logic [4:0]  direct_code;
    logic [$clog2(TRIM_SETTLE)-1:0] trim_timer;
    logic [SAMPLE_BITS:0]   above_count;
    logic [SAMPLE_BITS-1:0] sample_count;
    logic        trim_restart;
    logic        above;
    logic [4:0]  trim_decided, trim_next;
    logic [2:0]  trim_band;
    logic [5:0]  code_sum;
    logic [4:0]  trim_mean;

    assign trim_restart = restart || lost_sync;

    // dout reads high for a phase above 50% with chop low and low with chop high
    assign above = (above_count + (SAMPLE_BITS+1)'(dout_sync ^ trim_pass)) > (SAMPLE_BITS+1)'(TRIM_SAMPLES / 2);

    always_comb begin
        trim_decided = trim_code;
        if (above)
            trim_decided[trim_bit] = 1'b0;
        trim_next = trim_decided;
        if (trim_bit != 3'd0)
            trim_next[trim_bit - 3'd1] = 1'b1;
    end

    assign code_sum  = {1'b0, direct_code} + {1'b0, trim_decided} + 6'd1;
    assign trim_mean = code_sum[5:1];

    always_ff @(posedge ref_clk or negedge ref_rst_n)
        if (!ref_rst_n) begin
            trim_state   <= T_IDLE;
            trim         <= {8{5'd16}};
            trim_phase   <= '0;
            trim_pass    <= 1'b0;
            trim_bit     <= 3'd4;
            trim_code    <= '0;
            direct_code  <= '0;
            trim_timer   <= '0;
            sample_count <= '0;
            above_count  <= '0;
            trim_band    <= 3'd4;
            ready_reg    <= 1'b0;
            fail_trim    <= 1'b0;
        end else if (trim_restart) begin
            trim_state <= T_IDLE;
            trim_phase <= '0;
            trim_pass  <= 1'b0;
            ready_reg  <= 1'b0;
            fail_trim  <= 1'b0;
        end else if (state != S_LOCKED) begin
            ready_reg <= 1'b0;
            if (trim_state != T_DONE) begin
                trim_state <= T_IDLE;
                trim_phase <= '0;
                trim_pass  <= 1'b0;
            end

        // A relock in the band that was trimmed keeps the codes. Another band
        // moves the ring's bias and load, so every phase is trimmed again.
        end else if (trim_state == T_DONE) begin
            if (band_reg == trim_band) begin
                ready_reg <= 1'b1;
            end else begin
                trim_state <= T_IDLE;
                trim_phase <= '0;
                trim_pass  <= 1'b0;
                fail_trim  <= 1'b0;
            end
        end else
            case (trim_state)
                T_IDLE: begin
                    trim_band        <= band_reg;
                    trim_state       <= T_SETTLE;
                    trim_bit         <= 3'd4;
                    trim_code        <= 5'b10000;
                    trim[trim_phase] <= 5'b10000;
                    trim_timer       <= '0;
                end

                // The detector's average needs ten time constants after
                // every code change
                T_SETTLE: begin
                    trim_timer <= trim_timer + 1'b1;
                    if (trim_timer == $bits(trim_timer)'(TRIM_SETTLE - 1)) begin
                        trim_state   <= T_SAMPLE;
                        sample_count <= '0;
                        above_count  <= '0;
                    end
                end

                T_SAMPLE: begin
                    above_count  <= above_count + (SAMPLE_BITS+1)'(dout_sync ^ trim_pass);
                    sample_count <= sample_count + 1'b1;
                    if (sample_count == SAMPLE_BITS'(TRIM_SAMPLES - 1)) begin
                        trim_timer <= '0;
                        if (trim_bit != 3'd0) begin
                            trim_code        <= trim_next;
                            trim[trim_phase] <= trim_next;
                            trim_bit         <= trim_bit - 3'd1;
                            trim_state       <= T_SETTLE;
                        end else if (!trim_pass) begin
                            direct_code <= trim_decided;
                            trim_pass   <= 1'b1;
                            trim_state  <= T_IDLE;
                            if (trim_decided == 5'd0 || trim_decided == 5'd31)
                                fail_trim <= 1'b1;
                        end else begin
                            trim[trim_phase] <= trim_mean;
                            trim_pass        <= 1'b0;
                            if (trim_decided == 5'd0 || trim_decided == 5'd31)
                                fail_trim <= 1'b1;
                            if (trim_phase == 3'd7) begin
                                trim_state <= T_DONE;
                                ready_reg  <= 1'b1;
                            end else begin
                                trim_phase <= trim_phase + 3'd1;
                                trim_state <= T_IDLE;
                            end
                        end
                    end
                end

                T_DONE: ;

                default: trim_state <= T_IDLE;
            endcase

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------
    assign fail_cause = {fail_trim, fail_lock, fail_search};

    // Reference loss acts through the div_clk flop directly, because the
    // ref_clk logic has stopped. ready falls with lock, in the cycle that
    // leaves S_LOCKED, while ready_reg follows a cycle later.
    assign en        = en_reg;
    assign bias_fast = bypass_reg;
    assign vctl_hold = hold_reg || ref_lost;
    assign hold_sel  = ref_lost ? HOLD_MID : hold_sel_reg;
    assign icp       = ref_lost ? 4'd0 : icp_reg;
    assign band      = band_reg;
    assign msel      = msel_reg;
    assign dsel      = trim_phase;
    assign chop      = trim_pass;
    assign lock      = lock_reg && !ref_lost;
    assign ready     = ready_reg && lock;
    assign cal_fail  = |fail_cause;

endmodule

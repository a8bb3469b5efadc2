# ============================================================================
# constraint.sdc : pll_ctrl clocks, crossing and ports (ps)
# ============================================================================

current_design pll_ctrl

# ---------------------------------------------------------------------------
# Clocks
# ---------------------------------------------------------------------------
# Reference at 250 MHz
set ref_period 4000

# The ring at the pump's lower limit over the smallest ratio gives
# 18.80/12 = 1.57 GHz at ff, and a replica kept in regulation down to 0.10 V
# can raise that toward 1.9 GHz, so div_clk is timed at 2.0 GHz
set div_period 500

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name div_clk -period $div_period [get_ports div_clk]

# ---------------------------------------------------------------------------
# Crossing
# ---------------------------------------------------------------------------
# The Gray counts and the loss handshake cross in both directions. One
# div_clk period on the data path keeps a Gray word within one step of its
# source at the sampling edge.
set_max_delay $div_period -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks ref_clk]
set_max_delay $div_period -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks div_clk]

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
# The APB bus and the analog blocks each take a fifth of their clock's period
set io_share 0.2

set apb_ports [get_ports {psel penable pwrite paddr* pwdata*}]
set_input_delay  [expr {$ref_period * $io_share}] -clock ref_clk $apb_ports
set_output_delay [expr {$ref_period * $io_share}] -clock ref_clk [get_ports {prdata* pready pslverr}]

# The analog controls are timed against div_clk, the shorter period, because
# some of them (vctl_hold, hold_sel, icp, lock) also switch from ref_lost, a
# div_clk register, once the reference stops
set_output_delay [expr {$div_period * $io_share}] -clock div_clk \
    [get_ports {en bias_fast vctl_hold hold_sel* band* icp* msel* trim* dsel* chop lock ready cal_fail}]

# The reset and the analog flags enter through two-stage synchronisers and
# have no clock of their own. Their wires to the first stage are bounded to
# one div_clk period, as the crossing is.
set_max_delay $div_period -from [get_ports {rst_n win dout}]

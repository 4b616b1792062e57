tyresamplebank sequencer cosimulation smoke test: write, sleep, wake, read
*=====================================================================
* cosim_smoke.sp   tsb_seq in ngspice through d_cosim and Icarus
*=====================================================================
* Run from the project root after `make build/cosim/tsb_seq.vvp`.

* MCU side: 50 MHz clock, reset, a write of row 2, a sleep, a wake. The read
* of row 2 channel 1 is asked for in every cycle from 1 us on, so the
* sequencer refuses it until the wake count has run out.
VCLK     clk      0  PULSE(0 3.3 10n 1n 1n 9n 20n)
VRST     rst_n    0  PWL(0 0 25n 0 26n 3.3)
VWRITE   cmd_wr   0  PWL(0 0 360n 0 361n 3.3 380n 3.3 381n 0)
VREAD    cmd_rd   0  PWL(0 0 1000n 0 1001n 3.3)
VSLEEP   cmd_sl   0  PWL(0 0 700n 0 701n 3.3 720n 3.3 721n 0)
VWAKE    cmd_wk   0  PWL(0 0 900n 0 901n 3.3 920n 3.3 921n 0)
VROW1    row1     0  3.3
VROW0    row0     0  0
VCHAN1   chan1    0  0
VCHAN0   chan0    0  3.3

* logic levels in
AIN [clk rst_n cmd_wr cmd_rd cmd_sl cmd_wk row1 row0 chan1 chan0]
+   [d_clk d_rst_n d_cmd_wr d_cmd_rd d_cmd_sl d_cmd_wk d_row1 d_row0 d_chan1 d_chan0] to_logic
.model to_logic adc_bridge(in_low=1.65 in_high=1.65)

* sequencer, first node of each vector is its most significant bit
ASEQ [d_clk d_rst_n d_cmd_wr d_cmd_rd d_cmd_sl d_cmd_wk d_row1 d_row0 d_chan1 d_chan0]
+    [d_pin_clk d_pin_wr d_pin_rd d_pin_d1 d_pin_d0 d_pin_c1 d_pin_c0 d_pin_pd
+     d_chan_hold d_adc_track d_adc_strobe d_busy d_error] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["build/cosim/tsb_seq.vvp"]

* macro pins out, 1 ns edges
AOUT [d_pin_clk d_pin_wr d_pin_rd d_pin_d1 d_pin_d0 d_pin_c1 d_pin_c0 d_pin_pd
+     d_chan_hold d_adc_track d_adc_strobe d_busy d_error]
+    [pin_clk pin_wr pin_rd pin_d1 pin_d0 pin_c1 pin_c0 pin_pd
+     chan_hold adc_track adc_strobe busy error] to_volts
.model to_volts dac_bridge(out_low=0 out_high=3.3 t_rise=1n t_fall=1n)

.control
tran 1n 16000n
meas tran rise_s   when v(pin_clk)=1.65 rise=1
meas tran write_s  trig v(pin_clk) val=1.65 rise=1 targ v(pin_clk) val=1.65 fall=1
meas tran sleep_s  trig v(pin_pd) val=1.65 rise=1 targ v(pin_pd) val=1.65 fall=1
meas tran wake_s   trig v(pin_pd) val=1.65 fall=1 targ v(pin_clk) val=1.65 rise=2
meas tran read_s   trig v(pin_clk) val=1.65 rise=2 targ v(pin_clk) val=1.65 fall=2
meas tran pd_s     when v(pin_pd)=1.65 rise=1
meas tran error_s  when v(error)=1.65 rise=1
let first_rise_ns  = rise_s * 1e9
let write_high_ns  = write_s * 1e9
let pd_rise_ns     = pd_s * 1e9
let sleep_ns       = sleep_s * 1e9
let wake_to_read_ns = wake_s * 1e9
let read_high_ns   = read_s * 1e9
let first_error_ns = error_s * 1e9
echo "first_rise_ns = $&first_rise_ns"
echo "write_high_ns = $&write_high_ns"
echo "pd_rise_ns = $&pd_rise_ns"
echo "sleep_ns = $&sleep_ns"
echo "wake_to_read_ns = $&wake_to_read_ns"
echo "read_high_ns = $&read_high_ns"
echo "first_error_ns = $&first_error_ns"
.endc
.end

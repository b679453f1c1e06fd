* ---------------------------------------------------------------------------
* out_buffer.sp  Two-inverter clock output driver
* ---------------------------------------------------------------------------

.subckt out_buffer q clk_out vdd vss

* ---- first stage ----------------------------------------------------------
* Kept small because the toggle flop drives q (about 7 fF input). The 1.6
* p/n ratio is tuned with the second stage so that rise and fall delays
* cancel at every corner, not for a centred trip point.
XMP1 drive q vdd vdd sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u
XMN1 drive q vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u

* ---- output stage ---------------------------------------------------------
* Sized for about 200 ps 10-90 edges into 300 fF plus routing at typical.
* Four fingers each, and the narrow-width shift of the fingers is part of
* the rise/fall balance, so keep ng=4 if the widths change.
XMP2 clk_out drive vdd vdd sg13_lv_pmos w=14.5u l=0.13u ng=4 ad=4.93p as=4.93p pd=29.68u ps=29.68u
XMN2 clk_out drive vss vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=3.4p as=3.4p pd=20.68u ps=20.68u

.ends out_buffer

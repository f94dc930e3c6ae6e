* VGA, 200 ohm a side, its common mode taken from the macro's vcm pin
bvgap vgap 0 v=v(vcm)+0.5*v(sig)
bvgan vgan 0 v=v(vcm)-0.5*v(sig)
rvgap vgap inp 200
rvgan vgan inn 200

* ADC, 2 pF a side
cadcp outp 0 2p
cadcn outn 0 2p

* REFERENCE CLOCK through a kit buffer on vddd
vclk clk_src 0 pulse(0 {vddd} 0.25u 1n 1n 0.249u 0.5u)
xclkbuf clk_ref clk_src vddd 0 sg13g2_buf_1
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

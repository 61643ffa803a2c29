* lexadd__fa_hybrid16_1 sizing, 24 single-input steps through kit buffers
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 ts=STEP tr=50p wp3=1.0 wn12=0.42
.csparam tstop={25*ts}

* A xnor B inverter, skewed high
.subckt xnor_inv i o vgnd vnb vpb vpwr
xtp3 o i vpwr vpb sky130_fd_pr__pfet_01v8 w={wp3} l=0.15
xtn3 o i vgnd vnb XNORNFET w=WN3 l=0.15
.ends

.subckt fa_hybrid16 a b cin vgnd vnb vpb vpwr cout sum
* 4T XOR
xtp1 xor_ab b a vpb PASSPFET w=0.42 l=0.15
xtp2 xor_ab a b vpb PASSPFET w=0.42 l=0.15
xtn1 xor_ab a mid vnb sky130_fd_pr__nfet_01v8 w={wn12} l=0.15
xtn2 mid b vgnd vnb sky130_fd_pr__nfet_01v8 w={wn12} l=0.15

* XNOR and CIN inverters, one strip in the layout, so Tp4 and Tn4 take Tp3 and Tn3's sizes
xinv xor_ab xnor_ab vgnd vnb vpb vpwr xnor_inv
xcin cin cinb vgnd vnb vpb vpwr xnor_inv

* SUM gates
xtn5 sum xor_ab cinb vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xtp5 sum xnor_ab cinb vpb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xtn6 sum xnor_ab cin vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xtp6 sum xor_ab cin vpb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15

* COUT gates
xtn7 cout xor_ab cin vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xtp7 cout xnor_ab cin vpb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xtn8 cout xnor_ab b vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xtp8 cout xor_ab b vpb sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends

* STIMULUS
* Euler circuit of the 3-cube from A B CIN = 010, one input edge every ts:
* 010 110 010 000 100 000 010 011 111 011 001 101 111 101 100 110 111 110 100 101 001 000 001 011 010
vdd vpwr 0 {vdd}
va a_src 0 pwl(0 0 {1*ts} 0 {1*ts+tr} {vdd} {2*ts} {vdd} {2*ts+tr} 0 {4*ts} 0 {4*ts+tr} {vdd}
+ {5*ts} {vdd} {5*ts+tr} 0 {8*ts} 0 {8*ts+tr} {vdd} {9*ts} {vdd} {9*ts+tr} 0 {11*ts} 0 {11*ts+tr} {vdd}
+ {20*ts} {vdd} {20*ts+tr} 0)
vb b_src 0 pwl(0 {vdd} {3*ts} {vdd} {3*ts+tr} 0 {6*ts} 0 {6*ts+tr} {vdd} {10*ts} {vdd} {10*ts+tr} 0
+ {12*ts} 0 {12*ts+tr} {vdd} {13*ts} {vdd} {13*ts+tr} 0 {15*ts} 0 {15*ts+tr} {vdd}
+ {18*ts} {vdd} {18*ts+tr} 0 {23*ts} 0 {23*ts+tr} {vdd})
vc cin_src 0 pwl(0 0 {7*ts} 0 {7*ts+tr} {vdd} {14*ts} {vdd} {14*ts+tr} 0 {16*ts} 0 {16*ts+tr} {vdd}
+ {17*ts} {vdd} {17*ts+tr} 0 {19*ts} 0 {19*ts+tr} {vdd} {21*ts} {vdd} {21*ts+tr} 0
+ {22*ts} 0 {22*ts+tr} {vdd} {24*ts} {vdd} {24*ts+tr} 0)

* BENCH
xda a_src 0 0 vpwr vpwr a sky130_fd_sc_hd__buf_1
xdb b_src 0 0 vpwr vpwr b sky130_fd_sc_hd__buf_1
xdc cin_src 0 0 vpwr vpwr cin sky130_fd_sc_hd__buf_1
xdut a b cin 0 0 vpwr vpwr cout sum fa_hybrid16
xls sum 0 0 vpwr vpwr sum_load sky130_fd_sc_hd__buf_1
xlc cout 0 0 vpwr vpwr cout_load sky130_fd_sc_hd__buf_1

* Switching point of a lone copy of the XNOR inverter, found by a dc sweep
vtrip trip_in 0 0
xtrip trip_in trip_out 0 0 vpwr vpwr xnor_inv

.control
set num_threads=1
set wr_singlescale
foreach celsius TEMPS
  foreach supply VDDS
    foreach wp WP3S
      foreach wn WN12S
        alterparam vdd=$supply
        alterparam wp3=$wp
        alterparam wn12=$wn
        reset
        * Set after reset, because reset reloads the deck and its temperature
        option temp=$celsius
        tran 1p $&tstop 0 10p
        set file = "run_{$celsius}_{$supply}_{$wp}_{$wn}.dat"
        wrdata $file v(a_src) v(b_src) v(cin_src) v(a) v(b) v(cin) v(sum) v(cout) v(xdut.xor_ab) v(xdut.xnor_ab)
        dc vtrip 0 $supply 1m
        meas dc trip when v(trip_out)=v(trip_in)
        echo "run $file temp $celsius vdd $supply wp3 $wp wn12 $wn trip $&trip"
      end
    end
  end
end
.endc
.end

* lexadd__fa_cmos28_1 pfet type, 24 single-input steps through kit buffers
.lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8 ts=STEP tr=50p
.csparam tstop={25*ts}

.subckt fa_cmos28 a b cin vgnd vnb vpb vpwr cout sum
* CARRY STAGE
xn1 coutb a n1 vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn2 n1 b vgnd vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn3 coutb cin n2 vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn4 n2 a vgnd vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn5 n2 b vgnd vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp1 coutb a p1 vpb PFET w=0.65 l=0.15
xp2 p1 b vpwr vpb PFET w=0.65 l=0.15
xp3 coutb cin p2 vpb PFET w=0.65 l=0.15
xp4 p2 a vpwr vpb PFET w=0.65 l=0.15
xp5 p2 b vpwr vpb PFET w=0.65 l=0.15

* SUM STAGE
xn6 sumb a n3 vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn7 n3 b n4 vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn8 n4 cin vgnd vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn9 sumb coutb n5 vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn10 n5 a vgnd vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn11 n5 b vgnd vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xn12 n5 cin vgnd vnb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xp6 sumb a p3 vpb PFET w=0.65 l=0.15
xp7 p3 b p4 vpb PFET w=0.65 l=0.15
xp8 p4 cin vpwr vpb PFET w=0.65 l=0.15
xp9 sumb coutb p5 vpb PFET w=0.65 l=0.15
xp10 p5 a vpwr vpb PFET w=0.65 l=0.15
xp11 p5 b vpwr vpb PFET w=0.65 l=0.15
xp12 p5 cin vpwr vpb PFET w=0.65 l=0.15

* OUTPUT INVERTERS
xn13 cout coutb vgnd vnb sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp13 cout coutb vpwr vpb PFET w=1.0 l=0.15
xn14 sum sumb vgnd vnb sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
xp14 sum sumb vpwr vpb PFET w=1.0 l=0.15
.ends

* STIMULUS
* Euler circuit of the 3-cube from A B CIN = 010, one input edge every ts:
* 010 110 010 000 100 000 010 011 111 011 001 101 111 101 100 110 111 110 100 101 001 000 001 011 010
* The dc values serve the leakage operating points only.
vdd vpwr 0 {vdd}
va a_src 0 dc 0 pwl(0 0 {1*ts} 0 {1*ts+tr} {vdd} {2*ts} {vdd} {2*ts+tr} 0 {4*ts} 0 {4*ts+tr} {vdd}
+ {5*ts} {vdd} {5*ts+tr} 0 {8*ts} 0 {8*ts+tr} {vdd} {9*ts} {vdd} {9*ts+tr} 0 {11*ts} 0 {11*ts+tr} {vdd}
+ {20*ts} {vdd} {20*ts+tr} 0)
vb b_src 0 dc 0 pwl(0 {vdd} {3*ts} {vdd} {3*ts+tr} 0 {6*ts} 0 {6*ts+tr} {vdd} {10*ts} {vdd} {10*ts+tr} 0
+ {12*ts} 0 {12*ts+tr} {vdd} {13*ts} {vdd} {13*ts+tr} 0 {15*ts} 0 {15*ts+tr} {vdd}
+ {18*ts} {vdd} {18*ts+tr} 0 {23*ts} 0 {23*ts+tr} {vdd})
vc cin_src 0 dc 0 pwl(0 0 {7*ts} 0 {7*ts+tr} {vdd} {14*ts} {vdd} {14*ts+tr} 0 {16*ts} 0 {16*ts+tr} {vdd}
+ {17*ts} {vdd} {17*ts+tr} 0 {19*ts} 0 {19*ts+tr} {vdd} {21*ts} {vdd} {21*ts+tr} 0
+ {22*ts} 0 {22*ts+tr} {vdd} {24*ts} {vdd} {24*ts+tr} 0)

* BENCH
* The cell's VPWR has its own source for the leakage reading.
vcell vpwr_cell 0 {vdd}
xda a_src 0 0 vpwr vpwr a sky130_fd_sc_hd__buf_1
xdb b_src 0 0 vpwr vpwr b sky130_fd_sc_hd__buf_1
xdc cin_src 0 0 vpwr vpwr cin sky130_fd_sc_hd__buf_1
xdut a b cin 0 0 vpwr vpwr_cell cout sum fa_cmos28
xls sum 0 0 vpwr vpwr sum_load sky130_fd_sc_hd__buf_1
xlc cout 0 0 vpwr vpwr cout_load sky130_fd_sc_hd__buf_1

.control
set num_threads=1
set wr_singlescale
foreach celsius TEMPS
  foreach supply VDDS
    alterparam vdd=$supply
    reset
    * Set after reset, because reset reloads the deck and its temperature
    option temp=$celsius
    tran 1p $&tstop 0 10p
    set file = "run_{$celsius}_{$supply}.dat"
    wrdata $file v(a_src) v(b_src) v(cin_src) v(a) v(b) v(cin) v(sum) v(cout)
    echo "run $file temp $celsius vdd $supply"

    * LEAKAGE
    option gmin=1e-15
    foreach level_a 0 $supply
      foreach level_b 0 $supply
        foreach level_c 0 $supply
          alter va dc=$level_a
          alter vb dc=$level_b
          alter vc dc=$level_c
          op
          let leakage = -i(vcell)
          echo "leakage $file $level_a $level_b $level_c $&leakage"
        end
      end
    end
  end
end
.endc
.end

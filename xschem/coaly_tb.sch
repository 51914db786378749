v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} -700 0 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -700 -30 0 0 {name=p1 sig_type=std_logic lab=vdd}
C {gnd.sym} -700 30 0 0 {name=l2 lab=0}
C {isource.sym} -600 0 0 0 {name=Iref value=0.3m}
C {lab_pin.sym} -600 -30 0 0 {name=p3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 30 0 0 {name=p4 sig_type=std_logic lab=iref}
C {vsource.sym} -500 0 0 0 {name=Ven value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -500 -30 0 0 {name=p5 sig_type=std_logic lab=en_drive}
C {gnd.sym} -500 30 0 0 {name=l6 lab=0}
C {res.sym} -400 0 0 0 {name=Ren value=1k m=1}
C {lab_pin.sym} -400 -30 0 0 {name=p7 sig_type=std_logic lab=en_drive}
C {lab_pin.sym} -400 30 0 0 {name=p8 sig_type=std_logic lab=en}
C {vsource.sym} -300 0 0 0 {name=Vlg value=0 savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=p9 sig_type=std_logic lab=lg}
C {gnd.sym} -300 30 0 0 {name=l10 lab=0}
C {vsource.sym} -200 0 0 0 {name=Vs value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} -200 -30 0 0 {name=p11 sig_type=std_logic lab=src}
C {gnd.sym} -200 30 0 0 {name=l12 lab=0}
C {res.sym} -100 0 0 0 {name=Rs value=50 m=1}
C {lab_pin.sym} -100 -30 0 0 {name=p13 sig_type=std_logic lab=src}
C {lab_pin.sym} -100 30 0 0 {name=p14 sig_type=std_logic lab=rf_in}
C {vsource.sym} 0 0 0 0 {name=Vlo value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 0 -30 0 0 {name=p15 sig_type=std_logic lab=lo_drive}
C {gnd.sym} 0 30 0 0 {name=l16 lab=0}
C {res.sym} 100 0 0 0 {name=Rlo value=100 m=1}
C {lab_pin.sym} 100 -30 0 0 {name=p17 sig_type=std_logic lab=lo_drive}
C {lab_pin.sym} 100 30 0 0 {name=p18 sig_type=std_logic lab=lo}
C {coaly.sym} 400 0 0 0 {name=xdut}
C {lab_pin.sym} 280 -40 0 0 {name=p19 sig_type=std_logic lab=rf_in}
C {lab_pin.sym} 520 -40 0 1 {name=p20 sig_type=std_logic lab=rf_out}
C {lab_pin.sym} 280 0 0 0 {name=p21 sig_type=std_logic lab=en}
C {lab_pin.sym} 280 20 0 0 {name=p22 sig_type=std_logic lab=lg}
C {lab_pin.sym} 280 40 0 0 {name=p23 sig_type=std_logic lab=iref}
C {lab_pin.sym} 400 -100 0 0 {name=p24 sig_type=std_logic lab=vdd}
C {gnd.sym} 400 100 0 0 {name=l25 lab=0}
C {mixer_standin.sym} 800 0 0 0 {name=xmix}
C {lab_pin.sym} 720 -20 0 0 {name=p26 sig_type=std_logic lab=rf_out}
C {lab_pin.sym} 720 0 0 0 {name=p27 sig_type=std_logic lab=lo}
C {gnd.sym} 720 20 0 0 {name=l28 lab=0}
C {gnd.sym} 800 60 0 0 {name=l29 lab=0}
C {code_shown.sym} -700 120 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value="
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.option reltol=1e-4
.temp 27
.param vdd=1.2
"}
C {code_shown.sym} -200 120 0 0 {name=CONTROL only_toplevel=true
value="
.control
set num_threads=1
ac lin 201 2.2g 2.7g
let gain = db(2 * v(rf_out))
meas ac gain_db find gain at=2.44g
.endc
"}

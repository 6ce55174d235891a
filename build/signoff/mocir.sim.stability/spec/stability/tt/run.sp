* run at tt, 1.2 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 method=gear reltol=1e-4 klu rshunt=1e15
.temp 27
.param vdd=1.2
.param vddd=1.2
.include cells.spice
.subckt mocir_branch vdda vss vout iso vbuf hi_ref lo_ref trip_hi trip_lo nbias  nbias_other wcode0 wcode1 wcode2 wcode3
Xcore   vdda vss vinit pg pg nbias bgr_core
Xbuffer vdda vss vinit vbuf vbuf nbias ugbuf
Xladder vdda vss vbuf hi_ref lo_ref wcode0 wcode1 wcode2 wcode3 nbias tap_ladder
Xhigh   vdda vss vout hi_ref trip_hi nbias nbias_other win_comp
Xlow    vdda vss lo_ref vout trip_lo nbias nbias_other win_comp
Xdrive  vdda vss iso en en_b tg_drive
Xswitch vbuf vout en en_b vdda vss iso_switch
.ends mocir_branch
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 1
Xcore   vdda 0 vinit_a amp_a pg_a nbias_a bgr_core
Vcore   pg_a amp_a dc 0 ac 0
Icore   0 pg_a dc 0 ac 0
Xbuffer vdda 0 vinit_a inn_a vbuf_a nbias_a ugbuf
Vbuffer inn_a vbuf_a dc 0 ac 0
Ibuffer 0 inn_a dc 0 ac 0
Xladder vdda 0 vbuf_a hi_ref_a lo_ref_a wcode0 wcode1 wcode2 wcode3 nbias_a tap_ladder
Xhigh   vdda 0 vout hi_ref_a hi_a nbias_a nbias_b win_comp
Xlow    vdda 0 lo_ref_a vout lo_a nbias_a nbias_b win_comp
Xdrive  vdda 0 0 en_a en_b_a tg_drive
Xswitch vbuf_a vout en_a en_b_a vdda 0 iso_switch
Xb vdda 0 vout 0 vbuf_b hi_ref_b lo_ref_b hi_b lo_b nbias_b  nbias_a wcode0 wcode1 wcode2 wcode3 mocir_branch
Xdiff_high vdda 0 vbuf_b hi_ref_a hi_d nbias_a nbias_b win_comp
Xdiff_low  vdda 0 lo_ref_a vbuf_b lo_d nbias_a nbias_b win_comp
Xhold vout 0 cout
Xldo  vout 0 cap_cmim w=25.8u l=25.8u
Rw0 vdda wcode0 1k
Rw1 vdda wcode1 1k
Rw2 vdda wcode2 1k
Rw3 0    wcode3 1k
.control
set num_threads=1
save v(amp_a) v(pg_a) i(vcore) v(vbuf_a) v(inn_a) i(vbuffer)
alter vcore acmag=1
ac dec 20 10 1g
alter vcore acmag=0
alter icore acmag=1
ac dec 20 10 1g
alter icore acmag=0
alter vbuffer acmag=1
ac dec 20 10 1g
alter vbuffer acmag=0
alter ibuffer acmag=1
ac dec 20 10 1g
let core_tv = -ac1.v(amp_a) / ac1.v(pg_a)
let core_i = ac2.i(vcore)
let core_t = (core_tv * core_i + core_i - 1) / ((core_tv + 2) * (1 - core_i) + core_i)
let buffer_tv = -ac3.v(vbuf_a) / ac3.v(inn_a)
let buffer_i = ac4.i(vbuffer)
let buffer_t = (buffer_tv * buffer_i + buffer_i - 1) / ((buffer_tv + 2) * (1 - buffer_i) + buffer_i)
setplot ac4
let core_db = db(core_t)
let core_phase = 180 / PI * cph(core_t)
let buffer_db = db(buffer_t)
let buffer_phase = 180 / PI * cph(buffer_t)
meas ac core_dc find core_db at=10
meas ac core_ugf when core_db=0 fall=1
meas ac core_ph find core_phase at=$&core_ugf
meas ac buffer_dc find buffer_db at=10
meas ac buffer_ugf when buffer_db=0 fall=1
meas ac buffer_ph find buffer_phase at=$&buffer_ugf
let core_pm = 180 + core_ph
let buffer_pm = 180 + buffer_ph
let core_ugf_mhz = core_ugf / 1e6
let buffer_ugf_mhz = buffer_ugf / 1e6
echo "core_pm_deg = $&core_pm"
echo "core_ugf_mhz = $&core_ugf_mhz"
echo "core_dc_gain_db = $&core_dc"
echo "buffer_pm_deg = $&buffer_pm"
echo "buffer_ugf_mhz = $&buffer_ugf_mhz"
echo "buffer_dc_gain_db = $&buffer_dc"
.endc
.param vdd=1.2
.param vddd=1.2
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end

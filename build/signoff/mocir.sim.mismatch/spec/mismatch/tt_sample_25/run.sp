* run at tt, 1.2 V, 27 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=25 method=gear reltol=1e-4 klu rshunt=1e15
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
.subckt mocir_top vdda vddd vss vout clk rst_n wcode0 wcode1 wcode2 wcode3  iso_a iso_b
Xa vdda vss vout iso_a vbuf_a hi_ref_a lo_ref_a hi_a lo_a nbias_a  nbias_b wcode0 wcode1 wcode2 wcode3 mocir_branch
Xb vdda vss vout iso_b vbuf_b hi_ref_b lo_ref_b hi_b lo_b nbias_b  nbias_a wcode0 wcode1 wcode2 wcode3 mocir_branch
Xdiff_high vdda vss vbuf_b hi_ref_a hi_d nbias_a nbias_b win_comp
Xdiff_low  vdda vss lo_ref_a vbuf_b lo_d nbias_a nbias_b win_comp
Xhold vout vss cout
Xseq clk rst_n hi_a lo_a hi_b lo_b hi_d lo_d iso_a iso_b vddd vss mocir_seq
.ends mocir_top
.subckt mocir_seq clk rst_n hi_a lo_a hi_b lo_b hi_d lo_d iso_a iso_b vddd vss
X0 n12 iso_b vddd vss sg13g2_inv_1
X1 n13 iso_a vddd vss sg13g2_inv_1
X2 n16 branch_1__count_0 branch_1__count_1 vddd vss sg13g2_nor2_1
X3 n17 branch_1__count_0 branch_1__count_1 vddd vss sg13g2_and2_1
X4 n19 branch_1__settled iso_b vddd vss sg13g2_nand2_1
X5 n20 n16 n17 n19 vddd vss sg13g2_nor3_1
X6 n21 branch_1__count_0 n19 vddd vss sg13g2_nor2_1
X7 n24 branch_0__count_0 branch_0__count_1 vddd vss sg13g2_nor2_1
X8 n25 branch_0__count_0 branch_0__count_1 vddd vss sg13g2_and2_1
X9 n27 iso_a branch_0__settled vddd vss sg13g2_nand2_1
X10 n28 n24 n25 n27 vddd vss sg13g2_nor3_1
X11 n29 branch_0__count_0 n27 vddd vss sg13g2_nor2_1
X12 n30 hi_a lo_a vddd vss sg13g2_nor2_1
X13 n31 hi_d lo_d vddd vss sg13g2_nor2_1
X14 n32 hi_d lo_d vddd vss sg13g2_or2_1
X15 n33 n30 n31 vddd vss sg13g2_nor2_1
X16 n34 hi_b lo_b vddd vss sg13g2_nor2_1
X17 n35 iso_b n34 vddd vss sg13g2_or2_1
X18 n36 rst_n n33 n35 vddd vss sg13g2_nand3_1
X19 branch_1__arm_n rst_n n34 vddd vss sg13g2_and2_1
X20 n38 rst_n n30 vddd vss sg13g2_nand2_1
X21 branch_0__arm_n n38 vddd vss sg13g2_inv_1
X22 n40 n31 n34 vddd vss sg13g2_nor2_1
X23 n41 n32 n34 rst_n vddd vss sg13g2_o21ai_1
X24 n42 n30 n40 n41 n38 vddd vss sg13g2_a22oi_1
X25 n44 branch_0__count_1 branch_0__count_2 vddd vss sg13g2_and2_1
X26 n45 n29 n44 n13 vddd vss sg13g2_a21oi_1
X27 n46 iso_a n30 vddd vss sg13g2_or2_1
X28 n47 rst_n n40 n46 vddd vss sg13g2_nand3_1
X29 n48 branch_0__count_2 n25 vddd vss sg13g2_xnor2_1
X30 n49 n27 n48 vddd vss sg13g2_nor2_1
X31 n51 branch_1__count_1 branch_1__count_2 vddd vss sg13g2_and2_1
X32 n52 branch_1__count_2 n17 vddd vss sg13g2_xnor2_1
X33 n53 n19 n52 vddd vss sg13g2_nor2_1
X34 n54 n33 n34 n38 n41 vddd vss sg13g2_a22oi_1
X35 n55 n21 n51 n12 vddd vss sg13g2_a21oi_1
X36 clock_enable n12 n13 n30 n34 vddd vss sg13g2_nand4_1
X37 branch_0__sync_first gated_clk n58 branch_0__arm_n vddd vss sg13g2_dfrbpq_1
X38 branch_0__settled gated_clk branch_0__sync_first branch_0__arm_n vddd vss sg13g2_dfrbpq_1
X39 branch_0__count_0 gated_clk n29 branch_0__arm_n vddd vss sg13g2_dfrbpq_1
X40 branch_0__count_1 gated_clk n28 branch_0__arm_n vddd vss sg13g2_dfrbpq_1
X41 branch_0__count_2 gated_clk n49 branch_0__arm_n vddd vss sg13g2_dfrbpq_1
X42 branch_1__sync_first gated_clk n58 branch_1__arm_n vddd vss sg13g2_dfrbpq_1
X43 branch_1__settled gated_clk branch_1__sync_first branch_1__arm_n vddd vss sg13g2_dfrbpq_1
X44 branch_1__count_0 gated_clk n21 branch_1__arm_n vddd vss sg13g2_dfrbpq_1
X45 branch_1__count_1 gated_clk n20 branch_1__arm_n vddd vss sg13g2_dfrbpq_1
X46 branch_1__count_2 gated_clk n53 branch_1__arm_n vddd vss sg13g2_dfrbpq_1
X47 n58 vddd vss sg13g2_tiehi
X48 n61 vddd vss sg13g2_tielo
X49 iso_a nc_49_q_n gated_clk n45 n42 n61 n61 n36 vddd vss sg13g2_sdfbbp_1
X50 iso_b nc_50_q_n gated_clk n55 n54 n61 n61 n47 vddd vss sg13g2_sdfbbp_1
X51 gated_clk clk clock_enable vddd vss sg13g2_lgcp_1
.ends mocir_seq
Vclk clk_s 0 pulse(0 {vddd} 10n 0.5n 0.5n 30.75n 62.5n)
Rclk clk_s clk 50
Cclk clk   0 50f
Crst rst_n 0 50f
Rw0 vddd wcode0 1k
Rw1 vddd wcode1 1k
Rw2 vddd wcode2 1k
Rw3 0    wcode3 1k
Xtop vdda vddd 0 vout clk rst_n wcode0 wcode1 wcode2 wcode3 iso_a iso_b mocir_top
Xldo vout 0 cap_cmim w=25.8u l=25.8u
Cia  iso_a 0 10f
Cib  iso_b 0 10f
Vdda vdda_s 0 {vdd}
Rdda vdda_s vdda 1
Vddd vddd_s 0 {vddd}
Rddd vddd_s vddd 1
Vrst rst_n 0 0
.control
set num_threads=1
op
let branch = (v(xtop.vbuf_a) - v(xtop.vbuf_b)) * 1e3
let core = (v(xtop.xa.vinit) - v(xtop.xb.vinit)) * 1e3
let buffer = branch - core
let vbe_q1 = (v(xtop.xa.xcore.leg1) - v(xtop.xb.xcore.leg1)) * 1e3
let vbe_q2 = (v(xtop.xa.xcore.q2) - v(xtop.xb.xcore.q2)) * 1e3
echo "branch_diff_mv = $&branch"
echo "core_diff_mv = $&core"
echo "buffer_diff_mv = $&buffer"
echo "q1_vbe_diff_mv = $&vbe_q1"
echo "q2_vbe_diff_mv = $&vbe_q2"
.endc
.param vdd=1.2
.param vddd=1.2
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end

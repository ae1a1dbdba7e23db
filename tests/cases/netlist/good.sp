* A made-up two-device inverter in the layout of the kit's extracted netlists.

.subckt PM_INVxt_ASAP7_75t_R%A vss 7 3 4 1
c1 1 vss 0.0042f $X=0.072 $Y=0.135
c2 3 vss 0.0061f $X=0.081 $Y=0.0245
r1 7 1 3.5 $w=1.3e-08 $l=1.8e-08 $layer=M1 $thickness=3.6e-08 $X=0.027
+ $Y=0.234 $X2=0.027 $Y2=0.216
r2 1 3 12.5 $w=2.1e-08 $l=4.3e-08 $layer=Gate_1
r3 1 4 12.5 $a=3.24e-16 $layer=V0LIG $X=0.06 $Y=0.135
.ends

.subckt PM_INVxt_ASAP7_75t_R%Y vss 9 2 5
c1 2 vss 0.0035f $X=0.108 $Y=0.2295
r1 9 2 0.5 $w=2.7e-08 $l=2.5e-09 $layer=P_src_drn
r2 2 5 0.5 $w=2.7e-08 $l=2.5e-09 $layer=N_src_drn
.ends

*
.subckt INVxt_ASAP7_75t_R VSS VDD A
+ Y
*
* VSS VSS
* A A
*

M0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.071
+ $Y=0.027
M1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.162

* Start of included file
x_PM_INVxt_ASAP7_75t_R%A vss A N_M0_g N_M1_g
+ N_A_1 PM_INVxt_ASAP7_75t_R%A
cc_1 N_A_1 N_Y_2 0.0008f $X=0.07 $Y=0.1
x_PM_INVxt_ASAP7_75t_R%Y vss Y N_M1_d N_M0_d PM_INVxt_ASAP7_75t_R%Y
.ends
*

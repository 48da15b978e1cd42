* Resistor string, 64 units

.subckt string64 top
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+ t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 t32
+ t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47 t48
+ t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vss

* units, bottom first
* Units are 2 um wide so that one unit's mismatch stays near 0.3 %.
XR1 t1 vss vss rppd w=2u l=15.2u b=0
XR2 t2 t1 vss rppd w=2u l=15.2u b=0
XR3 t3 t2 vss rppd w=2u l=15.2u b=0
XR4 t4 t3 vss rppd w=2u l=15.2u b=0
XR5 t5 t4 vss rppd w=2u l=15.2u b=0
XR6 t6 t5 vss rppd w=2u l=15.2u b=0
XR7 t7 t6 vss rppd w=2u l=15.2u b=0
XR8 t8 t7 vss rppd w=2u l=15.2u b=0
XR9 t9 t8 vss rppd w=2u l=15.2u b=0
XR10 t10 t9 vss rppd w=2u l=15.2u b=0
XR11 t11 t10 vss rppd w=2u l=15.2u b=0
XR12 t12 t11 vss rppd w=2u l=15.2u b=0
XR13 t13 t12 vss rppd w=2u l=15.2u b=0
XR14 t14 t13 vss rppd w=2u l=15.2u b=0
XR15 t15 t14 vss rppd w=2u l=15.2u b=0
XR16 t16 t15 vss rppd w=2u l=15.2u b=0
XR17 t17 t16 vss rppd w=2u l=15.2u b=0
XR18 t18 t17 vss rppd w=2u l=15.2u b=0
XR19 t19 t18 vss rppd w=2u l=15.2u b=0
XR20 t20 t19 vss rppd w=2u l=15.2u b=0
XR21 t21 t20 vss rppd w=2u l=15.2u b=0
XR22 t22 t21 vss rppd w=2u l=15.2u b=0
XR23 t23 t22 vss rppd w=2u l=15.2u b=0
XR24 t24 t23 vss rppd w=2u l=15.2u b=0
XR25 t25 t24 vss rppd w=2u l=15.2u b=0
XR26 t26 t25 vss rppd w=2u l=15.2u b=0
XR27 t27 t26 vss rppd w=2u l=15.2u b=0
XR28 t28 t27 vss rppd w=2u l=15.2u b=0
XR29 t29 t28 vss rppd w=2u l=15.2u b=0
XR30 t30 t29 vss rppd w=2u l=15.2u b=0
XR31 t31 t30 vss rppd w=2u l=15.2u b=0
XR32 t32 t31 vss rppd w=2u l=15.2u b=0
XR33 t33 t32 vss rppd w=2u l=15.2u b=0
XR34 t34 t33 vss rppd w=2u l=15.2u b=0
XR35 t35 t34 vss rppd w=2u l=15.2u b=0
XR36 t36 t35 vss rppd w=2u l=15.2u b=0
XR37 t37 t36 vss rppd w=2u l=15.2u b=0
XR38 t38 t37 vss rppd w=2u l=15.2u b=0
XR39 t39 t38 vss rppd w=2u l=15.2u b=0
XR40 t40 t39 vss rppd w=2u l=15.2u b=0
XR41 t41 t40 vss rppd w=2u l=15.2u b=0
XR42 t42 t41 vss rppd w=2u l=15.2u b=0
XR43 t43 t42 vss rppd w=2u l=15.2u b=0
XR44 t44 t43 vss rppd w=2u l=15.2u b=0
XR45 t45 t44 vss rppd w=2u l=15.2u b=0
XR46 t46 t45 vss rppd w=2u l=15.2u b=0
XR47 t47 t46 vss rppd w=2u l=15.2u b=0
XR48 t48 t47 vss rppd w=2u l=15.2u b=0
XR49 t49 t48 vss rppd w=2u l=15.2u b=0
XR50 t50 t49 vss rppd w=2u l=15.2u b=0
XR51 t51 t50 vss rppd w=2u l=15.2u b=0
XR52 t52 t51 vss rppd w=2u l=15.2u b=0
XR53 t53 t52 vss rppd w=2u l=15.2u b=0
XR54 t54 t53 vss rppd w=2u l=15.2u b=0
XR55 t55 t54 vss rppd w=2u l=15.2u b=0
XR56 t56 t55 vss rppd w=2u l=15.2u b=0
XR57 t57 t56 vss rppd w=2u l=15.2u b=0
XR58 t58 t57 vss rppd w=2u l=15.2u b=0
XR59 t59 t58 vss rppd w=2u l=15.2u b=0
XR60 t60 t59 vss rppd w=2u l=15.2u b=0
XR61 t61 t60 vss rppd w=2u l=15.2u b=0
XR62 t62 t61 vss rppd w=2u l=15.2u b=0
XR63 t63 t62 vss rppd w=2u l=15.2u b=0
XR64 top t63 vss rppd w=2u l=15.2u b=0

.ends string64

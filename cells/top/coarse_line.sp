* ------------------------------------------------------------------------------------------------------------
* coarse_line.sp   Sixteen coarse cells with tap wire loads
* ------------------------------------------------------------------------------------------------------------

.subckt coarse_line vcc vss vbn inp inn
+ t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n
+ t8p t8n t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n

* cells
Xcell0   vcc vss vbn inp  inn  t0p  t0n  cml_delay
Xcell1   vcc vss vbn t0p  t0n  t1p  t1n  cml_delay
Xcell2   vcc vss vbn t1p  t1n  t2p  t2n  cml_delay
Xcell3   vcc vss vbn t2p  t2n  t3p  t3n  cml_delay
Xcell4   vcc vss vbn t3p  t3n  t4p  t4n  cml_delay
Xcell5   vcc vss vbn t4p  t4n  t5p  t5n  cml_delay
Xcell6   vcc vss vbn t5p  t5n  t6p  t6n  cml_delay
Xcell7   vcc vss vbn t6p  t6n  t7p  t7n  cml_delay
Xcell8   vcc vss vbn t7p  t7n  t8p  t8n  cml_delay
Xcell9   vcc vss vbn t8p  t8n  t9p  t9n  cml_delay
Xcell10  vcc vss vbn t9p  t9n  t10p t10n cml_delay
Xcell11  vcc vss vbn t10p t10n t11p t11n cml_delay
Xcell12  vcc vss vbn t11p t11n t12p t12n cml_delay
Xcell13  vcc vss vbn t12p t12n t13p t13n cml_delay
Xcell14  vcc vss vbn t13p t13n t14p t14n cml_delay
Xcell15  vcc vss vbn t14p t14n t15p t15n cml_delay

* tap wires to the mux trees, wire estimate 15 fF a side
Cw0p   t0p  vss 15f
Cw0n   t0n  vss 15f
Cw1p   t1p  vss 15f
Cw1n   t1n  vss 15f
Cw2p   t2p  vss 15f
Cw2n   t2n  vss 15f
Cw3p   t3p  vss 15f
Cw3n   t3n  vss 15f
Cw4p   t4p  vss 15f
Cw4n   t4n  vss 15f
Cw5p   t5p  vss 15f
Cw5n   t5n  vss 15f
Cw6p   t6p  vss 15f
Cw6n   t6n  vss 15f
Cw7p   t7p  vss 15f
Cw7n   t7n  vss 15f
Cw8p   t8p  vss 15f
Cw8n   t8n  vss 15f
Cw9p   t9p  vss 15f
Cw9n   t9n  vss 15f
Cw10p  t10p vss 15f
Cw10n  t10n vss 15f
Cw11p  t11p vss 15f
Cw11n  t11n vss 15f
Cw12p  t12p vss 15f
Cw12n  t12n vss 15f
Cw13p  t13p vss 15f
Cw13n  t13n vss 15f
Cw14p  t14p vss 15f
Cw14n  t14n vss 15f
Cw15p  t15p vss 15f
Cw15n  t15n vss 15f

.ends coarse_line

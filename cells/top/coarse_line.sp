* ------------------------------------------------------------------------------------------------------------
* coarse_line.sp   Sixteen coarse cells with buffered taps
* ------------------------------------------------------------------------------------------------------------
* npn13G2 selft=0: self-heating is off, as in every cell of the IP.

* ---------------------------------------------------------------- tap buffer
* Every tap reaches the mux trees through its own buffer, whose input pair is always on. A mux input pair
* loads its tap less when deselected (its emitters float) than when selected: driven straight from the line,
* each select change moved every later tap by about 5 ps at ss and the other tree's output with them.

.subckt cml_tap vcc vss vbn inp inn outp outn

XRp    vcc   outp  vss  rsil               w=1u    l=214u      $ 1.5 kohm: 300 mV at 0.2 mA
XRn    vcc   outn  vss  rsil               w=1u    l=214u      $ 1.5 kohm: 300 mV at 0.2 mA
XQp    outn  inp   e    vss  npn13G2       Nx=1 selft=0                $ smallest HBT: least load on the line
XQn    outp  inn   e    vss  npn13G2       Nx=1 selft=0                $ smallest HBT: least load on the line
XM     e     vbn   vss  vss  sg13_lv_nmos  w=2u  l=0.5u  ng=2  $ 2 units: 0.2 mA into the tap wire and two mux inputs

.ends cml_tap

* ---------------------------------------------------------------- line

.subckt coarse_line vcc vss vbn inp inn
+ t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n
+ t8p t8n t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n

* cells
Xcell0   vcc vss vbn inp  inn  c0p  c0n  cml_delay
Xcell1   vcc vss vbn c0p  c0n  c1p  c1n  cml_delay
Xcell2   vcc vss vbn c1p  c1n  c2p  c2n  cml_delay
Xcell3   vcc vss vbn c2p  c2n  c3p  c3n  cml_delay
Xcell4   vcc vss vbn c3p  c3n  c4p  c4n  cml_delay
Xcell5   vcc vss vbn c4p  c4n  c5p  c5n  cml_delay
Xcell6   vcc vss vbn c5p  c5n  c6p  c6n  cml_delay
Xcell7   vcc vss vbn c6p  c6n  c7p  c7n  cml_delay
Xcell8   vcc vss vbn c7p  c7n  c8p  c8n  cml_delay
Xcell9   vcc vss vbn c8p  c8n  c9p  c9n  cml_delay
Xcell10  vcc vss vbn c9p  c9n  c10p c10n cml_delay
Xcell11  vcc vss vbn c10p c10n c11p c11n cml_delay
Xcell12  vcc vss vbn c11p c11n c12p c12n cml_delay
Xcell13  vcc vss vbn c12p c12n c13p c13n cml_delay
Xcell14  vcc vss vbn c13p c13n c14p c14n cml_delay
Xcell15  vcc vss vbn c14p c14n c15p c15n cml_delay

* tap buffers
Xtap0    vcc vss vbn c0p  c0n  t0p  t0n  cml_tap
Xtap1    vcc vss vbn c1p  c1n  t1p  t1n  cml_tap
Xtap2    vcc vss vbn c2p  c2n  t2p  t2n  cml_tap
Xtap3    vcc vss vbn c3p  c3n  t3p  t3n  cml_tap
Xtap4    vcc vss vbn c4p  c4n  t4p  t4n  cml_tap
Xtap5    vcc vss vbn c5p  c5n  t5p  t5n  cml_tap
Xtap6    vcc vss vbn c6p  c6n  t6p  t6n  cml_tap
Xtap7    vcc vss vbn c7p  c7n  t7p  t7n  cml_tap
Xtap8    vcc vss vbn c8p  c8n  t8p  t8n  cml_tap
Xtap9    vcc vss vbn c9p  c9n  t9p  t9n  cml_tap
Xtap10   vcc vss vbn c10p c10n t10p t10n cml_tap
Xtap11   vcc vss vbn c11p c11n t11p t11n cml_tap
Xtap12   vcc vss vbn c12p c12n t12p t12n cml_tap
Xtap13   vcc vss vbn c13p c13n t13p t13n cml_tap
Xtap14   vcc vss vbn c14p c14n t14p t14n cml_tap
Xtap15   vcc vss vbn c15p c15n t15p t15n cml_tap

* cell to cell, wire estimate 5 fF a side
Cc0p   c0p   vss 5f
Cc0n   c0n   vss 5f
Cc1p   c1p   vss 5f
Cc1n   c1n   vss 5f
Cc2p   c2p   vss 5f
Cc2n   c2n   vss 5f
Cc3p   c3p   vss 5f
Cc3n   c3n   vss 5f
Cc4p   c4p   vss 5f
Cc4n   c4n   vss 5f
Cc5p   c5p   vss 5f
Cc5n   c5n   vss 5f
Cc6p   c6p   vss 5f
Cc6n   c6n   vss 5f
Cc7p   c7p   vss 5f
Cc7n   c7n   vss 5f
Cc8p   c8p   vss 5f
Cc8n   c8n   vss 5f
Cc9p   c9p   vss 5f
Cc9n   c9n   vss 5f
Cc10p  c10p  vss 5f
Cc10n  c10n  vss 5f
Cc11p  c11p  vss 5f
Cc11n  c11n  vss 5f
Cc12p  c12p  vss 5f
Cc12n  c12n  vss 5f
Cc13p  c13p  vss 5f
Cc13n  c13n  vss 5f
Cc14p  c14p  vss 5f
Cc14n  c14n  vss 5f
Cc15p  c15p  vss 5f
Cc15n  c15n  vss 5f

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

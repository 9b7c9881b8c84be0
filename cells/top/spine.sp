* ------------------------------------------------------------------------------------------------------------
* spine.sp   Clock spine stand-in: bias, wire segments and repeaters
* ------------------------------------------------------------------------------------------------------------
* Not part of the IP. Runs from vcc_sp with its own tail bias, outside the power row. Many short sections
* rather than a few long ones: a longer wire leaves its repeater too little swing at ss and 125 C, and a
* repeater that switches only partly turns a phase step into a ring that grows section by section.
.subckt spine vcc_sp vss inp inn outp outn

* bias and the common mode of the far ends
Xbias      vcc_sp    vss       vbn       cm                                       spine_bias

* thirty sections, about 32 ps each at tt
XS1        inp       inn       a1p       a1n       cm        vss                 spine_seg
XR1        vcc_sp    vss       vbn       a1p       a1n       b1p       b1n       spine_rep
XS2        b1p       b1n       a2p       a2n       cm        vss                 spine_seg
XR2        vcc_sp    vss       vbn       a2p       a2n       b2p       b2n       spine_rep
XS3        b2p       b2n       a3p       a3n       cm        vss                 spine_seg
XR3        vcc_sp    vss       vbn       a3p       a3n       b3p       b3n       spine_rep
XS4        b3p       b3n       a4p       a4n       cm        vss                 spine_seg
XR4        vcc_sp    vss       vbn       a4p       a4n       b4p       b4n       spine_rep
XS5        b4p       b4n       a5p       a5n       cm        vss                 spine_seg
XR5        vcc_sp    vss       vbn       a5p       a5n       b5p       b5n       spine_rep
XS6        b5p       b5n       a6p       a6n       cm        vss                 spine_seg
XR6        vcc_sp    vss       vbn       a6p       a6n       b6p       b6n       spine_rep
XS7        b6p       b6n       a7p       a7n       cm        vss                 spine_seg
XR7        vcc_sp    vss       vbn       a7p       a7n       b7p       b7n       spine_rep
XS8        b7p       b7n       a8p       a8n       cm        vss                 spine_seg
XR8        vcc_sp    vss       vbn       a8p       a8n       b8p       b8n       spine_rep
XS9        b8p       b8n       a9p       a9n       cm        vss                 spine_seg
XR9        vcc_sp    vss       vbn       a9p       a9n       b9p       b9n       spine_rep
XS10       b9p       b9n       a10p      a10n      cm        vss                 spine_seg
XR10       vcc_sp    vss       vbn       a10p      a10n      b10p      b10n      spine_rep
XS11       b10p      b10n      a11p      a11n      cm        vss                 spine_seg
XR11       vcc_sp    vss       vbn       a11p      a11n      b11p      b11n      spine_rep
XS12       b11p      b11n      a12p      a12n      cm        vss                 spine_seg
XR12       vcc_sp    vss       vbn       a12p      a12n      b12p      b12n      spine_rep
XS13       b12p      b12n      a13p      a13n      cm        vss                 spine_seg
XR13       vcc_sp    vss       vbn       a13p      a13n      b13p      b13n      spine_rep
XS14       b13p      b13n      a14p      a14n      cm        vss                 spine_seg
XR14       vcc_sp    vss       vbn       a14p      a14n      b14p      b14n      spine_rep
XS15       b14p      b14n      a15p      a15n      cm        vss                 spine_seg
XR15       vcc_sp    vss       vbn       a15p      a15n      b15p      b15n      spine_rep
XS16       b15p      b15n      a16p      a16n      cm        vss                 spine_seg
XR16       vcc_sp    vss       vbn       a16p      a16n      b16p      b16n      spine_rep
XS17       b16p      b16n      a17p      a17n      cm        vss                 spine_seg
XR17       vcc_sp    vss       vbn       a17p      a17n      b17p      b17n      spine_rep
XS18       b17p      b17n      a18p      a18n      cm        vss                 spine_seg
XR18       vcc_sp    vss       vbn       a18p      a18n      b18p      b18n      spine_rep
XS19       b18p      b18n      a19p      a19n      cm        vss                 spine_seg
XR19       vcc_sp    vss       vbn       a19p      a19n      b19p      b19n      spine_rep
XS20       b19p      b19n      a20p      a20n      cm        vss                 spine_seg
XR20       vcc_sp    vss       vbn       a20p      a20n      b20p      b20n      spine_rep
XS21       b20p      b20n      a21p      a21n      cm        vss                 spine_seg
XR21       vcc_sp    vss       vbn       a21p      a21n      b21p      b21n      spine_rep
XS22       b21p      b21n      a22p      a22n      cm        vss                 spine_seg
XR22       vcc_sp    vss       vbn       a22p      a22n      b22p      b22n      spine_rep
XS23       b22p      b22n      a23p      a23n      cm        vss                 spine_seg
XR23       vcc_sp    vss       vbn       a23p      a23n      b23p      b23n      spine_rep
XS24       b23p      b23n      a24p      a24n      cm        vss                 spine_seg
XR24       vcc_sp    vss       vbn       a24p      a24n      b24p      b24n      spine_rep
XS25       b24p      b24n      a25p      a25n      cm        vss                 spine_seg
XR25       vcc_sp    vss       vbn       a25p      a25n      b25p      b25n      spine_rep
XS26       b25p      b25n      a26p      a26n      cm        vss                 spine_seg
XR26       vcc_sp    vss       vbn       a26p      a26n      b26p      b26n      spine_rep
XS27       b26p      b26n      a27p      a27n      cm        vss                 spine_seg
XR27       vcc_sp    vss       vbn       a27p      a27n      b27p      b27n      spine_rep
XS28       b27p      b27n      a28p      a28n      cm        vss                 spine_seg
XR28       vcc_sp    vss       vbn       a28p      a28n      b28p      b28n      spine_rep
XS29       b28p      b28n      a29p      a29n      cm        vss                 spine_seg
XR29       vcc_sp    vss       vbn       a29p      a29n      b29p      b29n      spine_rep
XS30       b29p      b29n      a30p      a30n      cm        vss                 spine_seg
XR30       vcc_sp    vss       vbn       a30p      a30n      b30p      b30n      spine_rep

* far-end driver: no segment before it, two stages in parallel for the detector's input and the dummy
XD1        vcc_sp    vss       vbn       b30p      b30n      outp      outn      spine_rep
XD2        vcc_sp    vss       vbn       b30p      b30n      outp      outn      spine_rep

.ends spine

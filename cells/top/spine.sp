* ------------------------------------------------------------------------------------------------------------
* spine.sp   Clock spine stand-in: RC segments and repeaters
* ------------------------------------------------------------------------------------------------------------
* Not part of the IP. Runs from vcc_sp, which follows vcc, and stays outside the power row.
* Ten sections of about 100 ps at typical, 2.0 GHz: 1.0 ns from the driver output to ckret. Heavier
* sections would need fewer repeaters but lose the swing at 125 C, where the duty at ckret then wanders.

.subckt spine vcc_sp vss vbn inp inn outp outn

XS1   inp    inn    a1p    a1n    vss                       spine_seg
XR1   vcc_sp vss    vbn    a1p    a1n    b1p    b1n        spine_rep
XS2   b1p    b1n    a2p    a2n    vss                       spine_seg
XR2   vcc_sp vss    vbn    a2p    a2n    b2p    b2n        spine_rep
XS3   b2p    b2n    a3p    a3n    vss                       spine_seg
XR3   vcc_sp vss    vbn    a3p    a3n    b3p    b3n        spine_rep
XS4   b3p    b3n    a4p    a4n    vss                       spine_seg
XR4   vcc_sp vss    vbn    a4p    a4n    b4p    b4n        spine_rep
XS5   b4p    b4n    a5p    a5n    vss                       spine_seg
XR5   vcc_sp vss    vbn    a5p    a5n    b5p    b5n        spine_rep
XS6   b5p    b5n    a6p    a6n    vss                       spine_seg
XR6   vcc_sp vss    vbn    a6p    a6n    b6p    b6n        spine_rep
XS7   b6p    b6n    a7p    a7n    vss                       spine_seg
XR7   vcc_sp vss    vbn    a7p    a7n    b7p    b7n        spine_rep
XS8   b7p    b7n    a8p    a8n    vss                       spine_seg
XR8   vcc_sp vss    vbn    a8p    a8n    b8p    b8n        spine_rep
XS9   b8p    b8n    a9p    a9n    vss                       spine_seg
XR9   vcc_sp vss    vbn    a9p    a9n    b9p    b9n        spine_rep
XS10  b9p    b9n    a10p   a10n   vss                       spine_seg
XR10  vcc_sp vss    vbn    a10p   a10n   outp   outn       spine_rep

.ends spine

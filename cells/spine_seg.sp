* ------------------------------------------------------------------------------------------------------------
* spine_seg.sp   Spine stand-in RC wire segment, tapered pi
* ------------------------------------------------------------------------------------------------------------
* Not part of the IP: one spine section between repeaters. Ports: inp inn outp outn vss, with vss the
* substrate of the rsil bodies and the bottom plate of every capacitor.
* The pi is tapered (large near end, small far end) so its two poles stay apart and the phase per stage
* grows faster than the loss; a heavier section drops the next repeater below its switching swing.

.subckt spine_seg inp inn outp outn vss

* near end
XCap  inp  vss      cap_cmim     w=11.55u l=11.55u             ; 200 fF: 60 ps pole with a 300 ohm driver
XCan  inn  vss      cap_cmim     w=11.55u l=11.55u             ; 200 fF: 60 ps pole with a 300 ohm driver

* series
XRp   inp  outp vss rsil         w=1u     l=143u               ; 1 kohm: carries base current only
XRn   inn  outn vss rsil         w=1u     l=143u               ; 1 kohm: carries base current only

* far end
XCfp  outp vss      cap_cmim     w=5.16u  l=5.16u              ; 40 fF: 60 ps with the input of a repeater
XCfn  outn vss      cap_cmim     w=5.16u  l=5.16u              ; 40 fF: 60 ps with the input of a repeater

.ends spine_seg

* ------------------------------------------------------------------------------------------------------------
* spine_seg.sp   Spine stand-in RC segment, AC-coupled pi
* ------------------------------------------------------------------------------------------------------------
* Not part of the IP: one spine wire between repeaters. Ports: inp inn outp outn vss, with vss the substrate
* of every rsil and the bottom plate of every capacitor.
* The far end is AC-coupled and biased from the near end's common mode. A DC-coupled RC wire passes a duty
* error as an offset that the next repeater slices at, and the error then grows by about 1.5 to 2 times a
* segment at 125 C; the coupling capacitor blocks that offset, so the error shrinks instead.

.subckt spine_seg inp inn outp outn vss

* near end
XC0p  inp  vss       cap_cmim    w=10u    l=10u                ; 150 fF: first pole with the 300 ohm driver
XC0n  inn  vss       cap_cmim    w=10u    l=10u                ; 150 fF: first pole with the 300 ohm driver
XRcp  inp  cm   vss  rsil        w=0.5u   l=363u               ; 5 kohm: common-mode tap, 6% of the load
XRcn  inn  cm   vss  rsil        w=0.5u   l=363u               ; 5 kohm: common-mode tap, 6% of the load

* wire
XRwp  inp  midp vss  rsil        w=1u     l=143u               ; 1 kohm: second pole
XRwn  inn  midn vss  rsil        w=1u     l=143u               ; 1 kohm: second pole
XC1p  midp vss       cap_cmim    w=5.16u  l=5.16u              ; 40 fF: 101 ps a section, 84 mV left at 125 C
XC1n  midn vss       cap_cmim    w=5.16u  l=5.16u              ; 40 fF: 101 ps a section, 84 mV left at 125 C

* coupling and far-end bias
XCcp  midp outp      cap_cmim    w=11.55u l=11.55u             ; 200 fF: about 9x the repeater input
XCcn  midn outn      cap_cmim    w=11.55u l=11.55u             ; 200 fF: about 9x the repeater input
XRbp  outp cm   vss  rsil        w=0.5u   l=363u               ; 5 kohm: 1.2 ns with the coupling capacitor
XRbn  outn cm   vss  rsil        w=0.5u   l=363u               ; 5 kohm: 1.2 ns with the coupling capacitor

.ends spine_seg

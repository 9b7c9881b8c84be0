* ------------------------------------------------------------------------------------------------------------
* spine_seg.sp   Spine stand-in wire segment, AC-coupled
* ------------------------------------------------------------------------------------------------------------
* Not part of the IP: one spine wire between repeaters. vss is the substrate of every rsil and the bottom plate
* of every capacitor. The far end is AC-coupled and biased from the stand-in's common-mode line: a DC-coupled
* chain passes a duty error as an offset that each stage then widens, while the coupling capacitor blocks it.
.subckt spine_seg inp inn outp outn cm vss

* wire
XC0p       inp       vss                   cap_cmim      w=3.16u l=3.16u       $ 15 fF near end
XC0n       inn       vss                   cap_cmim      w=3.16u l=3.16u       $ 15 fF near end
XRwp       inp       midp      vss         rsil          w=0.5u l=35.7u        $ 500 ohm
XRwn       inn       midn      vss         rsil          w=0.5u l=35.7u        $ 500 ohm
XC1p       midp      vss                   cap_cmim      w=3.16u l=3.16u       $ 15 fF far end
XC1n       midn      vss                   cap_cmim      w=3.16u l=3.16u       $ 15 fF far end

* coupling and bias
XCcp       midp      outp                  cap_cmim      w=14.1u l=14.1u       $ 300 fF: over ten times the stage input
XCcn       midn      outn                  cap_cmim      w=14.1u l=14.1u       $ 300 fF: over ten times the stage input
XRbp       outp      cm        vss         rsil          w=0.5u l=357u         $ 5 kohm: 1.5 ns with the coupling
XRbn       outn      cm        vss         rsil          w=0.5u l=357u         $ 5 kohm: 1.5 ns with the coupling

.ends spine_seg

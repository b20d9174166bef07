# Model: after PRESET a tri-state PFD can pair REF with the wrong FB

**What was found.** In the plant, with the PFDs cleared under PRESET and released at a logic-cycle
boundary, a 4 GHz run at 45 % input duty locked the line at 84.5 ps instead of 125 ps: the
rising-edge PFD's first event after the release was REF (FB of that cycle had come 5.5 ps
earlier, inside the cleared time), so UP opened and the next FB, almost a period later, closed it:
a phase error of +244.5 ps each cycle, and VCTRL went to VDD.

**Cause.** A tri-state PFD pairs whichever edge comes first after a clear; in a DLL it has no
frequency to recover from a wrong pairing. Whether the first edge after the release is REF or a
late FB depends on when CLR falls against REF and FB.

**What the model does.** The PFDs leave the cleared state release_delay_s (100 ps, an estimate of
the divider's and the logic's delay after REF's edge) after the CKL edge that drops PRESET, so an
FB within 100 ps after REF still pairs with it. Not checked on transistors here: the transistor
loop releases PRESET from the logic in d_cosim, and an FB arriving more than that after REF (a line
more than 100 ps slow at VMID) would pair a period wrong there too.

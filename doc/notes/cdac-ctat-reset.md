# cdac: CTAT plates shorted a divider tap to VSS in reset

## Failure

Once the CTAT plates returned to a divider tap (VCTZ) instead of VSS, the tc bench read a gap of 18.6 ppm/C and a TC that rose at every eighth code. A DC operating point of its deck showed tap T1 at 24.8 mV, below T0 at 40.4 mV, so the divider was loaded. The tc deck holds the cdac in reset with DACB high. In that state the reset switch (RST) put each CTAT plate on VSS while the DAC switch (DACB) put it on VCTZ, so VCTZ was shorted to VSS through two switches. The macro's own reset has the same state for the 56 cycles of the settle count.

## Fix

The reset switches of the CTAT plates go to VCTZ as well. The neutral state is now C_IN on VSN, C_PTAT on VBEL and every CTAT plate on VCTZ, which is the zero of the CTAT term, so no charge is stored. The tc run after the fix read a gap of 8.91 ppm/C and no reversed step beyond the one of fine code 7 (doc/notes/refcore-trim.md).

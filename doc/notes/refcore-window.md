# refcore: VBEL below 0.2 V when hot

VBEL falls below the 0.2 V floor of the follower window at 125 C: 0.189 V at tt and about 0.17 V at ss (1.62 V). VBEH reaches 0.40 V at tt and 0.42 V at ff when cold, so the span fits the window but sits about 30 mV too low.

## Cause

The nfet_01v8_lvt follower needs about 0.45 V of V_GS at 14 uA even in weak inversion, and pnp_05v5_W3p40L3p40 gives only 0.56 V of V_EB at 125 C with 8 uA. Each doubling of the M1 width lowers V_GS by only about 28 mV, and M1 is already 448 um wide.

## Fix to try

M2 is sized wide (16/1), so at ss and 125 C it still stays saturated, with 0.165 V on its drain against a saturation voltage of 0.146 V. To restore the 30 mV margin, either run the emitters at a higher current density (16 uA raises V_EB by about 18 mV), or lower the follower current once the noise budget is rechecked with the measured gm of M1 (0.37 mS at tt).

# Packet settling read inside a switch edge

## What failed

`make packets` at ss_cold reported the swing of the alpha*Cv bottom plate 1.6 % (-40 C) and 1.1 % (30 C)
away from the difference of the free emitters in the same cycle, after about 440 ns of phase. A settling
residue that large after some thirty time constants of the emitter and switch (9 kOhm with 2.8 pF) could
not be settling. The alpha packet itself came out 0.26 % and 0.24 % short of alpha*Cv*dVbe.

## Cause

The measurement. packets.sp read the plates, the emitters and vg at the instant phi1e and phi2e crossed
90 % falling. At that instant the feedback switch of the integrator is turning off. Its driver first
overshoots to 1.64 V, and the gate then kicks vg by +0.27 mV at the end of phi1e and -0.16 mV at the
end of phi2e (ss_cold, -40 C). The alpha*Cv plate follows vg through its 2.8 pF within the edge, because
the switch and the emitter cannot pull it back in a fraction of a nanosecond. The plate swing read there
was about 0.4 mV larger than dVbe, while the voltage across the cap, and with it the packet, was hardly
touched.

We found this with one transient of the packets deck at ss_cold and -40 C that saved the plates, both
emitters, vg and the phases at the bench's 0.5 ns step. One nanosecond before the 90 % crossing the
alpha*Cv plate sat within 3 uV of its own emitter at the end of both phases, so no current flowed through
the switch, and the emitters were within 20 uV (e1) and 80 uV (e8) of their values before the first
phase. No leakage path and no fault in the switch timing was seen.

## Fix

packets.sp now reads every node 2 ns before phi1e and phi2e cross 90 % falling, while every switch is
still fully on.

## What is left

`signoff sim signoff/tokdietherm.toml packets --corner ss_cold --at temp=-40,30` (the command of
`make packets`), schematic, with the measurement fixed and the longer phi2e hold of
strobe_hold_low_res.md:

| Figure | -40 C | 30 C |
|---|---|---|
| alpha_packet_error | -0.24 % | -0.19 % |
| alpha_settle_error | +0.11 % | +0.03 % |
| cv_packet_error | -1.9e-4 | +7.8e-5 |
| cv_settle_error | -6.4e-5 | -5.5e-5 |
| vg_shift_uv | +108 | -102 |

With the measurement fixed and the old hold, the same run gave -0.21 % and -0.18 % for the alpha packet
and +0.21 % and +0.08 % for its settle figure.

What remains of the alpha packet error is vg at the end of phi2e, not the front end:

- The OTA's finite gain (72 dB at ss_cold) leaves vg 54 uV low after a step of 0.21 V at vint.
- The strobe fires about 40 ns before phi2e opens and moves vg by 1.5 to 8 mV. With the phi2e loop
  crossing over near 3.8 MHz at ss_cold, the diagnostic run still had 50 to 200 uV of that kick on vg
  when phi2e opened. The plates follow vg through their caps, which is also the settle residue in the
  table.

The change of the alpha packet error from -40 to 30 C, 0.04 %, is about 0.08 C of reading, and a trim
at 30 C can't remove it. The plan's goal of 1e-4 is still not met. The strobe's kick is the same term
that keeps supply_shift open (see supply_shift.md). Taking it away needs an earlier strobe or a longer
hold of phi2e after it, and phi1 has little time to give at ss_cold, where the readout current of
2.8 uA needs about 42 ns just to slew alpha*Cv by dVbe.

OTA1 first-stage loads out of drive at 1.08 V and 85 C
======================================================

In the first run of ``make crossed`` (schematic), OTA1's output common mode sat at 674 mV at ff,
1.08 V, 85 C with wcs passives, and at 1046 mV at ss, 1.08 V, 85 C with bcs passives, so
``int1_startup`` gave 74 and 446 mV against its 20 mV limit, and ``int1_loop`` found no crossover
at the second of these corners. The operating points showed the CMFB pair's drain ``pc`` pinned at
its source (MC1 in triode), with the 24 by 6 um PMOS loads at 0.66 to 0.77 V of Vsg still short
of the pair's 21 to 24 uA per side. At ss and 85 C the first-stage nodes then fell onto the tail
and the input pair went into triode. The locked corners never combine the low supply with the hot
end, so they did not show it.

The loads were widened to W/L = 8. At 48 by 6 um (CMFB diodes 96 by 6 um) the extra gate
capacitance on ``pc`` cut the CMFB phase margin to 51.8 deg at fast. At 32 by 4 um the margin was
64.8 deg but the input noise rose to 10.4 uVrms at fast. The kept sizes are 40 by 5 um with CMFB
diodes of 80 by 5 um, which give 58.7 deg and 9.69 uVrms at fast on the locked corners and bring
the output common mode to within 12 mV of vcm at both hot crossed corners. The case is kept in CI
by the row ``int1_startup_low_supply`` (the first integrator's start-up at 1.08 V at every corner).

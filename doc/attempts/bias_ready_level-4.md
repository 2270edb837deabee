# bias_ready_level, fourth attempt

The level detector's PMOS copies in strong inversion, XMP25 and XMP27 at 2 by 32 um instead of 16 by 4 um (the same area), with eleven legs in XR4 instead of fourteen. The NMOS copies share nbias with XMN1, so their inversion level is the core's.

- readylevel over mismatch: 93.5 to 94.0 % at tt (20 samples) and 94.7 to 95.1 % at ss_cold (4 samples), against 85 %, with a spread of 0.1 to 0.2 % instead of about 5 %.
- READY then came at a rail of 1.12 to 1.20 V at tt, one sample above ready_mismatch's 1.15 V, and 1.09 to 1.11 V at ss_cold, above the 1.05 V that the cold start allows. Copies in strong inversion need about 0.4 V more gate drive, which a starved rail does not have.
- Not kept. ff_hot was not run.

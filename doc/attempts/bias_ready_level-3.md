# bias_ready_level, third attempt (kept)

Fourteen legs in XR4 and copies of two to four times the area.

- readylevel: 51 / 61 / 42 % in the clean-clone sign-off run; no sample of ready_mismatch stuck, READY at a 0.60 to 0.86 V rail.
- The detectors compare the core with a more degenerated replica, so a higher level gives up exactly the margin that the mismatch run needs.

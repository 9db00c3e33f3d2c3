* ==========================================================================
* staircase.inc  IF sine stepping through six levels in one run
* ==========================================================================

* level0 from t0, then level1 to level5 from t1 to t5, 50 ohm a leg, common
* mode 1.5 V. Each step adds a sine that starts on a whole period of freq,
* so the phase runs on and the amplitude changes at a zero crossing.
VCM   CM    0     1.5
VSP0  SP0   CM    dc 0 sin(0 {level0/2}          {freq} {t0})
VSP1  SP1   SP0   dc 0 sin(0 {(level1-level0)/2} {freq} {t1})
VSP2  SP2   SP1   dc 0 sin(0 {(level2-level1)/2} {freq} {t2})
VSP3  SP3   SP2   dc 0 sin(0 {(level3-level2)/2} {freq} {t3})
VSP4  SP4   SP3   dc 0 sin(0 {(level4-level3)/2} {freq} {t4})
VSP5  SP    SP4   dc 0 sin(0 {(level5-level4)/2} {freq} {t5})
VSN0  SN0   CM    dc 0 sin(0 {-level0/2}          {freq} {t0})
VSN1  SN1   SN0   dc 0 sin(0 {-(level1-level0)/2} {freq} {t1})
VSN2  SN2   SN1   dc 0 sin(0 {-(level2-level1)/2} {freq} {t2})
VSN3  SN3   SN2   dc 0 sin(0 {-(level3-level2)/2} {freq} {t3})
VSN4  SN4   SN3   dc 0 sin(0 {-(level4-level3)/2} {freq} {t4})
VSN5  SN    SN4   dc 0 sin(0 {-(level5-level4)/2} {freq} {t5})
RSP   SP    INP   50
RSN   SN    INN   50

(topvane_rx
    (Description "Topvane 16 GBd NRZ receiver: CTLE, track-and-hold, 3-bit flash ADC, FFE and DFE with sign-sign LMS")
    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.0")
            (Description "IBIS 7.0 algorithmic model"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True)
            (Description "AMI_Init applies the linear front end to every column"))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value True)
            (Description "AMI_GetWave runs the front end, quantiser and equaliser"))
        (Modulation (Usage Info) (Type String) (Value "NRZ")
            (Description "one bit a symbol"))
    )
    (Model_Specific
        (ctle_dc_gain (Usage In) (Type Float) (Corner 0.685061 0.681952 0.721617)
            (Description "CTLE DC gain, V/V, of the corner's pole-zero fit (typ tt, slow ss, fast ff)"))
        (ctle_zeros_ghz (Usage In) (Type String) (Corner "1.39741" "1.36129" "1.65603")
            (Description "CTLE zeros, GHz, space separated"))
        (ctle_poles_ghz (Usage In) (Type String) (Corner "8.95261 23.8641 62.7736" "6.50607 20.6759 52.6033" "12.5567 27.9554 78.208")
            (Description "CTLE poles, GHz, space separated"))
        (ctle_delay_ps (Usage In) (Type Float) (Corner 0.213264 0.153565 0.253453)
            (Description "excess delay of the fit, ps"))
        (th_pole (Usage In) (Type Boolean) (Value True)
            (Description "the T&H's track pole: True gives the hold node, False the ADC input"))
        (th_bw_ghz (Usage In) (Type Float) (Corner 48.8251 30.8946 75.6911)
            (Description "T&H track bandwidth, GHz"))
        (t_s_ps (Usage In) (Type Float) (Corner 22.4204 28.8893 18.0868)
            (Description "T&H sampling instant after the phase's falling edge, ps"))
        (sample_instant_ps (Usage In) (Type Float) (Corner 288.01 293.739 283.806)
            (Description "sampling instant at the ADC input from a bit's start, ps, taken modulo one UI"))
        (thresholds_mv (Usage In) (Type String) (Value "-90 -60 -30 0 30 60 90")
            (Description "trip points of comparators 1 to 7, mV, or 28 of them slice by slice"))
        (cm1_init (Usage In) (Type Integer) (Range 0 -32 31)
            (Description "initial FFE pre-cursor tap"))
        (cp1_init (Usage In) (Type Integer) (Range 0 -32 31)
            (Description "initial FFE post-cursor tap"))
        (h1_init (Usage In) (Type Integer) (Range 0 -128 127)
            (Description "initial DFE tap"))
        (level_init (Usage In) (Type Integer) (Range 64 0 1023)
            (Description "initial error-slicer level"))
        (offset_init (Usage In) (Type Integer) (Range 0 -128 127)
            (Description "initial slicer offset"))
        (adapt (Usage In) (Type Boolean) (Value True)
            (Description "sign-sign adaptation on"))
        (adapt_taps (Usage In) (Type Integer) (Range 29 0 31)
            (Description "taps that adapt, bits cm1 cp1 h1 level offset from bit 0"))
        (gear (Usage In) (Type Integer) (List 0 1 2 3) (Default 0)
            (Description "adaptation step of 2^-(6 + 2 gear) tap LSB"))
        (cm1 (Usage Out) (Type Integer) (Value 0)
            (Description "adapted FFE pre-cursor tap"))
        (cp1 (Usage Out) (Type Integer) (Value 0)
            (Description "adapted FFE post-cursor tap"))
        (h1 (Usage Out) (Type Integer) (Value 0)
            (Description "adapted DFE tap"))
        (level (Usage Out) (Type Integer) (Value 0)
            (Description "adapted error-slicer level"))
        (offset (Usage Out) (Type Integer) (Value 0)
            (Description "adapted slicer offset"))
    )
)

(rx
    (Description "2 Gb/s NRZ receive lane on SKY130: CTLE, limiter, charge-sampling CDR and samplers")

    (Reserved_Parameters
        (AMI_Version (Usage Info) (Type String) (Value "7.0"))
        (Init_Returns_Impulse (Usage Info) (Type Boolean) (Value True)
            (Description "Init returns the impulse response through the CTLE"))
        (GetWave_Exists (Usage Info) (Type Boolean) (Value True)
            (Description "GetWave runs CTLE, limiter and the recovered clock, and returns clock_times"))
        (Max_Init_Aggressors (Usage Info) (Type Integer) (Value 1))
        (Ignore_Bits (Usage Info) (Type Integer) (Value 320)
            (Description "bits the loop settles for after the hand-off, as the lane bench does"))
        (Modulation (Usage Info) (Type String) (Value "NRZ"))
    )

    (Model_Specific
        (params (Usage In) (Type String) (Value "params.json")
            (Description "lane parameters at one corner, written by the characterisation"))
        (band (Usage In) (Type Integer) (Range 8 0 15)
            (Description "ring band"))
        (delay_code (Usage In) (Type Integer) (Range 32 0 63)
            (Description "data delay code"))
        (vctrl (Usage In) (Type Float) (Range 0.9 0.0 1.89)
            (Description "loop filter voltage at the start, V"))
        (gm (Usage In) (Type Integer) (Range 2 0 3)
            (Description "gm field of LOOP"))
        (rd (Usage In) (Type Integer) (Range 1 0 3)
            (Description "R_D field of LOOP"))
        (cs (Usage In) (Type Integer) (Range 1 0 3)
            (Description "C_S field of LOOP"))
        (seed (Usage In) (Type Integer) (Value 1)
            (Description "seed of the ring's phase noise and the samplers' noise"))
        (status (Usage Out) (Type String) (Value "waiting")
            (Description "waiting, locked, or error with its reason"))
        (vctrl_v (Usage Out) (Type Float) (Value 0.9)
            (Description "loop filter voltage at the end of the last GetWave call, V"))
    )
)

* Red PPG LED

.subckt led_ppg bat k
Rfeed bat a 1                 ; battery feed
Rs a j 2                      ; series resistance, outside the junction and its capacitance
C1 j k 50p                    ; linear, in place of CJO whose grading triples it at forward bias
Vlight j jd 0                 ; zero-volt probe: its current is the light
D1 jd k dled_ppg
* A 10 mohm rs stays in the model, because without any the start-up bench stopped at the diode.
.model dled_ppg d is=3.3e-17 n=2 rs=0.01 eg=2.28 xti=3 cjo=0 tnom=27
.ends

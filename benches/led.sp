* Red PPG LED

.subckt led_ppg bat k
Rfeed bat a 1                 ; battery feed
Vlight a ad 0                 ; zero-volt probe: its current is the light
D1 ad k dled_ppg
C1 a k 50p                    ; linear, in place of CJO whose grading triples it at forward bias
.model dled_ppg d is=3.3e-17 n=2 rs=2 eg=2.28 xti=3 cjo=0 tnom=27
.ends

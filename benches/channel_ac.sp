Channel S-parameters in a 40 ohm reference

* Drive dq and dqs_t on the first copy
Vdq sdq 0 dc 0 ac 2
Rdqs sdq dqn1 40
Vdqst sdqst 0 dc 0 ac 2
Rdqsts sdqst dqstn1 40
Xthru dqn1 dqf1 aggn1 aggf1 dqstn1 dqstf1 dqscn1 dqscf1 0 channel
Rdqf1 dqf1 0 40
Raggn1 aggn1 0 40
Raggf1 aggf1 0 40
Rdqstf1 dqstf1 0 40
Rdqscn1 dqscn1 0 40
Rdqscf1 dqscf1 0 40

* Drive the aggressor on the second copy
Vagg sagg 0 dc 0 ac 2
Raggs sagg aggn2 40
Xcross dqn2 dqf2 aggn2 aggf2 dqstn2 dqstf2 dqscn2 dqscf2 0 channel
Rdqn2 dqn2 0 40
Rdqf2 dqf2 0 40
Raggf2 aggf2 0 40
Rdqstn2 dqstn2 0 40
Rdqstf2 dqstf2 0 40
Rdqscn2 dqscn2 0 40
Rdqscf2 dqscf2 0 40

* With a 2 V source behind 40 ohm the incident wave is 1 V, so each far voltage is its S-parameter.
.ac lin 5000 20meg 100g
.meas ac s21_8g_db find vdb(dqf1) at=8g
.meas ac s21_dqs_8g_db find vdb(dqstf1) at=8g
.meas ac fext_8g_db find vdb(dqf2) at=8g
.meas ac next_8g_db find vdb(dqn2) at=8g

.control
run
write channel_ac.raw v(dqf1) v(dqstf1) v(dqf2) v(dqn2)
quit
.endc
.end

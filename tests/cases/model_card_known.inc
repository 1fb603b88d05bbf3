* ------------------------------------------------------------------------------
* bomvar: test case: a hand-set model card with a known S21 and P1dB
* ------------------------------------------------------------------------------
* a hand-set card for tests/test_model_va.py: gains 3 dB apart, phases that walk round the
* circle, a linear input pair (vsat1 = 1 kV) and a near-hard buffer clip at 0.1 V; the fine
* stage's settings 0.5 dB and 0.2 deg apart
.model bomvar_fit bomvar
+ s21_db_0=20 s21_db_1=17 s21_db_2=14 s21_db_3=11 s21_db_4=8 s21_db_5=5
+ phase_deg_0=30 phase_deg_1=-150 phase_deg_2=90 phase_deg_3=0 phase_deg_4=179 phase_deg_5=-45
+ r1=1 vsat1=1000 pw1=2 e1=0 a2=0.5 vsat2=0.1 pw2=20 e2=0
+ fine_db_1=-0.5 fine_db_2=-1 fine_db_3=-1.5 fine_db_4=-2 fine_db_5=-2.5
+ fine_deg_1=0.2 fine_deg_2=0.4 fine_deg_3=0.6 fine_deg_4=0.8 fine_deg_5=1

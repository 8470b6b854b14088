* sixteen LO phases through 100 ohm

.param lo_cm=1.4 lo_amplitude=0.25
vlo0 lo0_drive vss sin({lo_cm} {lo_amplitude} 2.4g 0 0 0)
rlo0 lo0_drive lo0 100
vlo1 lo1_drive vss sin({lo_cm} {lo_amplitude} 2.4g 0 0 22.5)
rlo1 lo1_drive lo1 100
vlo2 lo2_drive vss sin({lo_cm} {lo_amplitude} 2.4g 0 0 45)
rlo2 lo2_drive lo2 100
vlo3 lo3_drive vss sin({lo_cm} {lo_amplitude} 2.4g 0 0 67.5)
rlo3 lo3_drive lo3 100
vlo4 lo4_drive vss sin({lo_cm} {lo_amplitude} 2.4g 0 0 90)
rlo4 lo4_drive lo4 100
vlo5 lo5_drive vss sin({lo_cm} {lo_amplitude} 2.4g 0 0 112.5)
rlo5 lo5_drive lo5 100
vlo6 lo6_drive vss sin({lo_cm} {lo_amplitude} 2.4g 0 0 135)
rlo6 lo6_drive lo6 100
vlo7 lo7_drive vss sin({lo_cm} {lo_amplitude} 2.4g 0 0 157.5)
rlo7 lo7_drive lo7 100
vlo8 lo8_drive vss sin({lo_cm} {lo_amplitude} 2.4g 0 0 180)
rlo8 lo8_drive lo8 100
vlo9 lo9_drive vss sin({lo_cm} {lo_amplitude} 2.4g 0 0 202.5)
rlo9 lo9_drive lo9 100
vlo10 lo10_drive vss sin({lo_cm} {lo_amplitude} 2.4g 0 0 225)
rlo10 lo10_drive lo10 100
vlo11 lo11_drive vss sin({lo_cm} {lo_amplitude} 2.4g 0 0 247.5)
rlo11 lo11_drive lo11 100
vlo12 lo12_drive vss sin({lo_cm} {lo_amplitude} 2.4g 0 0 270)
rlo12 lo12_drive lo12 100
vlo13 lo13_drive vss sin({lo_cm} {lo_amplitude} 2.4g 0 0 292.5)
rlo13 lo13_drive lo13 100
vlo14 lo14_drive vss sin({lo_cm} {lo_amplitude} 2.4g 0 0 315)
rlo14 lo14_drive lo14 100
vlo15 lo15_drive vss sin({lo_cm} {lo_amplitude} 2.4g 0 0 337.5)
rlo15 lo15_drive lo15 100

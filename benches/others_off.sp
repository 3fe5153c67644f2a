* budboost outputs 1 to 4 held off

* Hold the commands low through the bench's 1 kohm
vsw1 sw1_s 0 0
rsw1 sw1_s sw1 1k
vsw2 sw2_s 0 0
rsw2 sw2_s sw2 1k
vsw3 sw3_s 0 0
rsw3 sw3_s sw3 1k
vsw4 sw4_s 0 0
rsw4 sw4_s sw4 1k

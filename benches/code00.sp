* budboost level code 00, the 5.0 V rail

* Hold the code low through the bench's 1 kohm
vsel0 sel0_s 0 0
rsel0 sel0_s sel0 1k
vsel1 sel1_s 0 0
rsel1 sel1_s sel1 1k

* run at ff_hot, 1.9 V, 70 C
.end

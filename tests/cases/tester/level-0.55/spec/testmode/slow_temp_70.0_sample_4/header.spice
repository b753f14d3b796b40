* slow sample 4
.option seed=4

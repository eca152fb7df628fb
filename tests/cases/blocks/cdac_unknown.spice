* a wire load whose value the reader cannot know
.subckt cdac p n vss
Cw0 p vss 1f
Xw1 n vss cparasitic c=2f
.ends cdac

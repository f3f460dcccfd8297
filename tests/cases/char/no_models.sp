* a header with no device models, for cells built of ideal elements
.temp 25

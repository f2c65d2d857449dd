* column_read, run never finished
.end

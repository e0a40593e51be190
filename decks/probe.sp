wrdata $file $vectors

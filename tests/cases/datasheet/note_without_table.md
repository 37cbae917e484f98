# Note

No table here, from the run on commit abc1234.

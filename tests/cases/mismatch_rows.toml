# rows of the dc part of mismatch_runs/, one of them on the standard deviation

[[spec]]
name = "mean_code_mismatch"
figure = "dc.mean_error_pct"
max = 0.3
unit = "%FS"
samples = 3
corners = ["tt", "ss", "ff"]
about = "mean code error in each mismatch sample, for the tests of the mismatch record"

[[spec]]
name = "mean_code_sigma"
figure = "dc.mean_error_pct"
max = 0.1
unit = "%FS"
samples = 3
corners = ["tt", "ss", "ff"]
statistic = "sigma"
about = "standard deviation of the mean code error over mismatch, for the tests of the mismatch record"

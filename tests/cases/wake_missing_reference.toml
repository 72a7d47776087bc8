# Run folder without the never-powered-down reference record
bench = "wake"
deck = ".tran 10p 1.5u"
corrupt = "remove"
corrupt_file = "wake_ref.raw"

[signal]
stop_ns = 1500
release_ns = 201

[expect]
fails = "cannot read raw file"

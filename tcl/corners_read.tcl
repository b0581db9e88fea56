# aproscal: OpenSTA reads one Liberty and nothing else; any line with
# "Warning" or "Error" counts against it (src/corners offGridCheck).
read_liberty {{liberty}}

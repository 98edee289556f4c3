# Limits file without a kit line
kind = "analog"

# KOMRA measurements

# VIEL model

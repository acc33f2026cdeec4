# a bad contact description for tests/test_contacts.py

kit = "ihp-sg13g2"

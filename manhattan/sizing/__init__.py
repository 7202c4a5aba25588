"""gm/ID sizing"""

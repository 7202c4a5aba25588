"""Datasheet of the OTA and its bias cell"""

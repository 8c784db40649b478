"""Cell views written from the layout and the schematic"""

"""balfilt measurement and model code"""

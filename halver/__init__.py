"""aboard-halver measurement code"""
